"""Supply current of the ixstmaj3_1 schematic in every input state, from an operating point."""

import itertools
import sys

from ixlib import ROOT, spice

CORNERS = (("typ_1p20V_25C", "mos_tt", 1.2, 25), ("slow_1p08V_125C", "mos_ss", 1.08, 125))


def schematic():
    # CDL devices are M lines, and the kit's models are subcircuits.
    text = (ROOT / "cells" / "ixstmaj3_1" / "ixstmaj3_1.cdl").read_text()
    return text.replace("\nM", "\nXM").replace("*.PININFO", "*")


def main():
    for corner, section, vdd, temp in CORNERS:
        for a, b, c in itertools.product((0, 1), repeat=3):
            deck = "\n".join([
                f"ixstmaj3_1 static current, A={a} B={b} C={c}",
                f".lib cornerMOSlv.lib {section}",
                f".temp {temp}",
                schematic(),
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
            values = spice.run(deck, expect=["supply", "v(y)"], cell="ixstmaj3_1", corner=corner)
            print(f"{corner} A={a} B={b} C={c}: {values['supply'] * 1e6:10.4f} uA, Y {values['v(y)']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
