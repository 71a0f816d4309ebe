"""Supply current of the ixstmaj3_1 schematic in every input state, from an operating point."""

import itertools
import sys

from ixlib import spice
from ixlib.char import setup
from ixlib.study import qcrit


def main():
    netlist = qcrit.standin("ixstmaj3_1")
    for corner in setup.corners().values():
        vdd = corner.vdd
        for a, b, c in itertools.product((0, 1), repeat=3):
            deck = "\n".join([
                f"ixstmaj3_1 static current, A={a} B={b} C={c}",
                f".lib cornerMOSlv.lib {corner.section}",
                f".temp {corner.temp:g}",
                f".include {netlist}",
                f"vdd vdd 0 {vdd}",
                f"va a 0 {a * vdd}",
                f"vb b 0 {b * vdd}",
                f"vc c 0 {c * vdd}",
                "x1 a b c y vdd 0 ixstmaj3_1",
                ".control",
                "op",
                "let supply = -i(vdd)",
                "print supply v(y)",
                ".endc",
                ".end",
            ])
            values = spice.run(deck, expect=["supply", "v(y)"], cell="ixstmaj3_1", corner=corner.name)
            print(f"{corner.name} A={a} B={b} C={c}: {values['supply'] * 1e6:10.4f} uA, Y {values['v(y)']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
