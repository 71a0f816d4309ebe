from pathlib import Path

import pytest

from ixlib import datasheet, flopsheet
from ixlib.char import setup
from ixlib.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "datasheet_flop.lib"
TYPICAL = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25)
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]


@pytest.fixture(scope="module")
def flop():
    return flopsheet.flop_figures(LIBERTY, "dsdff")


@pytest.fixture(scope="module")
def kit_flop():
    return flopsheet.flop_figures(LIBERTY, "dsdffr")


def variant(tmp_path, old, new, count=1):
    text = LIBERTY.read_text()
    assert text.count(old) >= count
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, count))
    return path


# LIBERTY

def test_flop_from_the_liberty(flop):
    assert [(pin.name, pin.direction) for pin in flop.pins] == [
        ("VDD", "power"), ("VSS", "ground"), ("CLK", "input"), ("D", "input"), ("Q", "output")]
    assert flop.capacitance("CLK") == pytest.approx(0.0021) and flop.capacitance("D") == pytest.approx(0.0017)
    assert flop.register == flopsheet.Register("IQ", "IQN", "CLK", "D", [])
    assert flop.output == "Q" and flop.follows == {"Q": True}
    assert flop.area == pytest.approx(25.4016)
    assert flop.leakage == {"!Q": 300.0, "Q": 420.0}


def test_clock_to_q_takes_slew_as_row_and_load_as_column(flop):
    assert flop.point("cell_rise", 0.0966, 0.0234) == pytest.approx(0.422)
    assert flop.point("cell_rise", 0.0186, 0.0648) == pytest.approx(0.413)
    assert flop.point("fall_transition", 0.3294, 0.0234) == pytest.approx(0.732)


def test_clock_to_q_follows_a_template_with_load_first(kit_flop):
    assert kit_flop.point("cell_rise", 0.0966, 0.0234) == pytest.approx(0.322)
    assert kit_flop.point("cell_rise", 0.0186, 0.0648) == pytest.approx(0.331)
    # The clear arc to the same output is no clock arc.
    assert kit_flop.point("cell_fall", 0.0966, 0.0648) == pytest.approx(0.362)


def test_constraints_at_the_centre_of_their_grids(flop, kit_flop):
    assert flop.constraint("setup", "rise") == flopsheet.Constraint(0.122, 0.0966, 0.3294)
    assert flop.constraint("setup", "fall").value == pytest.approx(0.222)
    assert flop.constraint("hold", "rise").value == pytest.approx(-0.022)
    assert flop.constraint("hold", "fall").value == pytest.approx(0.022)
    assert flop.pulse_width("high") == flopsheet.Constraint(0.22, clock_slew=0.3294)
    assert flop.pulse_width("low").value == pytest.approx(0.32)
    # Clock slew first in the template: the same slews, so a swapped read would give another value
    assert kit_flop.constraint("setup", "rise") == flopsheet.Constraint(0.152, 0.0966, 0.3294)
    assert kit_flop.constraint("hold", "fall").value == pytest.approx(0.052)


def test_kit_flop_with_clear_and_inverted_output(kit_flop):
    assert kit_flop.register.controls == [("clear", "RESET_B", 0)]
    assert kit_flop.register.held == {"RESET_B": 1}
    assert kit_flop.follows == {"Q": True, "Q_N": False} and kit_flop.output == "Q"
    assert flopsheet.pin_pairs(flopsheet.flop_figures(LIBERTY, "dsdff"), kit_flop) == {"CLK": "CLK", "D": "D",
                                                                                        "Q": "Q"}


@pytest.mark.parametrize("old, new, read, message", [
    ("timing_type : setup_rising;", "timing_type : setup_falling;", ("constraint", "setup", "rise"),
     "0 timing groups"),
    ("        rise_constraint (data_first) {", "        rise_gone (data_first) {", ("constraint", "setup", "rise"),
     "0 tables"),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;", ("pulse_width", "low"),
     "min_pulse_width: 0 timing groups"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", ("point", "cell_rise", 0.0966, 0.0234),
     "rising_edge: 0 timing groups"),
    ('"0.121, 0.122, 0.123", \\\n            "0.131', '"0.121, 0.1x2, 0.123", \\\n            "0.131',
     ("constraint", "setup", "rise"), "cannot read values"),
    ('values ("0.21, 0.22, 0.23");', 'values ("0.21, 0.22");', ("pulse_width", "high"), "values are 1x2"),
])
def test_missing_or_garbled_table_fails(tmp_path, old, new, read, message):
    figures = flopsheet.flop_figures(variant(tmp_path, old, new), "dsdff")
    method, *arguments = read
    with pytest.raises(DatasheetError, match=message):
        getattr(figures, method)(*arguments)


def test_missing_hold_table_fails(tmp_path):
    figures = flopsheet.flop_figures(variant(tmp_path, "timing_type : hold_rising;", "timing_type : hold_falling;"),
                                     "dsdff")
    assert figures.constraint("setup", "fall").value == pytest.approx(0.222)
    with pytest.raises(DatasheetError, match="CLK->D hold_rising: 0 timing groups"):
        figures.constraint("hold", "fall")


def test_missing_ff_group_fails(tmp_path):
    text = LIBERTY.read_text()
    group = '    ff (IQ,IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n    }\n'
    assert group in text
    path = tmp_path / "no_ff.lib"
    path.write_text(text.replace(group, ""))
    with pytest.raises(DatasheetError, match="0 ff groups"):
        flopsheet.flop_figures(path, "dsdff")
    assert flopsheet.is_flop(LIBERTY, "dsdff") and not flopsheet.is_flop(path, "dsdff")


@pytest.mark.parametrize("old, new, message", [
    ('next_state : "D";', 'next_state : "D&CLK";', "not a single pin"),
    ('next_state : "D";', 'next_state : "!D";', "inverse of D"),
    ('clocked_on : "CLK";\n    }\n    pin (CLK)', 'clocked_on : "!CLK";\n    }\n    pin (CLK)', "rising-edge"),
    ('next_state : "D";', 'next_state : "E";', "data pin E is no input"),
    ('ff (IQ,IQN) {\n      next_state', 'ff (IQ) {\n      next_state', "1 variables"),
    ('function : "IQ";\n      timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
     '        timing_sense : non_unate;\n        cell_rise (slew_first)',
     'function : "D";\n      timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
     '        timing_sense : non_unate;\n        cell_rise (slew_first)', "not a state of the ff group"),
])
def test_unreadable_register_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        flopsheet.flop_figures(variant(tmp_path, old, new), "dsdff")


@pytest.mark.parametrize("old, new", [("capacitance : 0.0017;", "capacitance : 0.0O17;"),
                                      ("value : 420;", "value : lots;"),
                                      ("area : 25.4016;", "area : ;")])
def test_garbled_number_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        flopsheet.flop_figures(variant(tmp_path, old, new), "dsdff")


def test_grid_without_a_centre_or_with_other_variables_fails(tmp_path):
    path = variant(tmp_path, '    index_1 ("0.0966, 0.3294, 1.263");\n  }\n  cell (dsdff)',
                   '    index_1 ("0.0966, 0.3294, 1.263, 2.5074");\n  }\n  cell (dsdff)')
    path.write_text(path.read_text().replace('index_1 ("0.0966, 0.3294, 1.263");\n          values ("0.21, 0.22, 0.23");',
                                             'index_1 ("0.0966, 0.3294, 1.263, 2.5074");\n'
                                             '          values ("0.21, 0.22, 0.23, 0.24");'))
    with pytest.raises(DatasheetError, match="4 points and so no central one"):
        flopsheet.flop_figures(path, "dsdff").pulse_width("high")
    path = variant(tmp_path, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                   "variable_1 : constrained_pin_transition;\n    variable_2 : total_output_net_capacitance;")
    with pytest.raises(DatasheetError, match="has variables"):
        flopsheet.flop_figures(path, "dsdff").constraint("hold", "rise")


# STORED STATES AND PICKS

def test_stored_states_of_a_flop_without_clear(flop):
    states, excluded = flopsheet.stored_states(flop, "Q")
    assert excluded == []
    assert [(state.when, state.value) for state in states[0]] == [("!Q", 300.0)]
    assert [(state.when, state.value) for state in states[1]] == [("Q", 420.0)]
    # A condition on Q alone leaves the clock and D free.
    assert len(states[1][0].vectors) == 4


def test_stored_states_leave_out_an_asserted_clear(kit_flop):
    states, excluded = flopsheet.stored_states(kit_flop, "Q")
    assert excluded == ["!CLK&!D&!RESET_B&!Q&Q_N"]
    assert [state.value for state in states[0]] == [510.0, 530.0]
    assert [state.value for state in states[1]] == [640.0, 620.0]
    assert states[0][1].vectors == [{"CLK": 1, "D": 1, "RESET_B": 1}]
    assert flopsheet._state_text(states[1]) == "640.0 (largest of 2)"


@pytest.mark.parametrize("when, message", [("CLK", "does not fix Q"), ("Q&E", "E is no pin or state"),
                                           ("Q&&D", "unexpected")])
def test_leakage_state_that_names_no_stored_value_fails(tmp_path, when, message):
    path = variant(tmp_path, 'when : "Q";', f'when : "{when}";')
    figures = flopsheet.flop_figures(path, "dsdff")
    with pytest.raises(DatasheetError, match=message):
        flopsheet.stored_states(figures, "Q")


def test_flop_with_leakage_of_one_stored_value_only_fails(tmp_path):
    figures = flopsheet.flop_figures(variant(tmp_path, 'when : "Q";', 'when : "!Q&D";'), "dsdff")
    with pytest.raises(DatasheetError, match="no leakage state with Q at 1"):
        flopsheet.stored_states(figures, "Q")


@pytest.mark.parametrize("first, second", [(0.31, 0.29), (0.29, 0.31)])
def test_larger_of_rise_and_fall_in_both_orders(first, second):
    assert flopsheet.larger(first, second) == 0.31


@pytest.mark.parametrize("values", [(510.0, 530.0), (530.0, 510.0)])
def test_largest_leakage_state_in_both_orders(values):
    states = [flopsheet.Stored(f"s{index}", value, 0, []) for index, value in enumerate(values)]
    assert flopsheet.largest(states).value == 530.0
    with pytest.raises(DatasheetError, match="no leakage state"):
        flopsheet.largest([])


@pytest.mark.parametrize("candidates", [(190.0, 240.0), (240.0, 190.0)])
def test_nearest_second_figure_in_both_orders(candidates):
    assert flopsheet.nearest(200.0, candidates) == 190.0
    assert flopsheet.nearest(230.0, candidates) == 240.0
    with pytest.raises(DatasheetError, match="no second figure"):
        flopsheet.nearest(200.0, [])


# DECKS

def test_sequence_moves_d_before_each_edge():
    captures = [flopsheet.Capture(0), flopsheet.Capture(1, measured=True),
                flopsheet.Capture(0, 0.05, measured=True, probe=True)]
    clock, data, stop = flopsheet.sequence(captures, 0.0966, 0.0966, 1.2)
    full = 0.0966 / 0.6
    assert clock[1:3] == [(2.0 - full / 2, 0.0), (2.0 + full / 2, 1.2)]
    assert clock[3] == pytest.approx((4.0 - full / 2, 1.2))
    # Settled D moves 1.5 ns before the second edge, the probe 50 ps before the third.
    assert data[1] == pytest.approx((6.0 - 1.5 - full / 2, 0.0))
    assert data[3] == pytest.approx((10.0 - 0.05 - full / 2, 1.2))
    assert data[4] == pytest.approx((10.0 - 0.05 + full / 2, 0.0))
    assert stop == pytest.approx(12.0)


@pytest.mark.parametrize("leads, inside, past", [
    # D ramps over 0.833 ns. A move must start 1 ns after the edge before it, at 2 ns here.
    ((), 2.57, 2.59),
    # D's move after the edge at 6 ns ends at 7.417 ns, and the next must start after it.
    ((-1.0,), 2.16, 2.17),
])
def test_sequence_with_overlapping_moves_or_a_move_on_the_edge_before_fails(leads, inside, past):
    def captures(last):
        found = [flopsheet.Capture(0)] + [flopsheet.Capture(1, lead) for lead in leads]
        return found + [flopsheet.Capture(1 - found[-1].data, last)]

    flopsheet.sequence(captures(inside), 0.0966, 0.5, 1.2)
    with pytest.raises(DatasheetError, match="before its last move has ended or within a quarter period"):
        flopsheet.sequence(captures(past), 0.0966, 0.5, 1.2)


def test_sequence_ends_in_the_state_asked_for():
    clock, data, stop = flopsheet.sequence([flopsheet.Capture(0), flopsheet.Capture(1)], 0.0966, 0.0966, 1.2,
                                           final_clock=1, final_data=0)
    assert clock[-1][1] == 1.2 and data[-1] == pytest.approx((7.0 + 0.0966 / 1.2, 0.0))
    assert stop == pytest.approx(6.0 + 2.0 + 3.0)


def test_capture_deck_measures_each_edge(flop):
    captures = [flopsheet.Capture(0), flopsheet.Capture(1, measured=True), flopsheet.Capture(0, measured=True)]
    deck = flopsheet.capture_deck(flop, PORTS, "dsdff.spice", TYPICAL, captures, 0.0966, 0.0966, 0.0234)
    assert "xdut clk d q vdd 0 dsdff" in deck and "cq q 0 0.0234p" in deck
    assert ".temp 25" in deck and ".lib cornerMOSlv.lib mos_tt" in deck
    assert ".meas tran delay1 trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 td=5n rise=1" in deck
    assert ".meas tran slew2 trig v(q) val=0.96 td=9n fall=1 targ v(q) val=0.24 td=9n fall=1" in deck
    assert ".meas tran level0 find v(q) at=3.9n" in deck and "delay0" not in deck
    with pytest.raises(DatasheetError, match="must change Q"):
        flopsheet.capture_deck(flop, PORTS, "dsdff.spice", TYPICAL, [flopsheet.Capture(0),
                               flopsheet.Capture(0, measured=True)], 0.0966, 0.0966, 0.0234)


def test_kit_flop_decks_hold_the_clear_inactive(kit_flop):
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    captures = [flopsheet.Capture(1), flopsheet.Capture(0, measured=True)]
    deck = flopsheet.capture_deck(kit_flop, ports, "dsdffr.spice", TYPICAL, captures, 0.0966, 0.0966, 0.0234)
    assert "xdut q q_n clk d reset_b vdd 0 dsdffr" in deck and "vreset_b reset_b 0 1.2" in deck
    deck = flopsheet.leakage_deck(kit_flop, ports, "dsdffr.spice", TYPICAL, {"CLK": 1, "D": 0, "RESET_B": 1},
                                  {"xdut.net5": 1.19, "q": 0.001})
    assert ".nodeset v(xdut.net5)=1.19 v(q)=0.001" in deck
    assert "let leak = (-1.2*i(vvdd) - 1.2*i(vclk) - 0*i(vd) - 1.2*i(vreset_b)) * 1e12" in deck


def test_capacitance_deck_holds_the_clock_low(flop):
    deck = flopsheet.capacitance_deck(flop, PORTS, "dsdff.spice", TYPICAL, 0.0966)
    assert "vclk clk 0 0" in deck and ".meas tran rise integ i(vd) from=0.5n to=2.5n" in deck


def fake_spice(monkeypatch, values):
    calls = []

    def run(deck, **keywords):
        calls.append(keywords)
        return {name: values.get(name) for name in keywords["expect"] + keywords.get("may_fail", [])}

    monkeypatch.setattr(flopsheet.spice, "run", run)
    return calls


def test_clock_to_q_reads_each_edge(monkeypatch, flop):
    calls = fake_spice(monkeypatch, {"level0": 0.0, "level1": 1.19, "level2": 0.01, "delay1": 0.31e-9,
                                     "slew1": 0.18e-9, "delay2": 0.33e-9, "slew2": 0.14e-9})
    found = flopsheet.clock_to_q(flop, PORTS, "dsdff.spice", TYPICAL, "unused", 0.0966, 0.0234)
    assert found == pytest.approx({"delay_rise": 0.31, "slew_rise": 0.18, "delay_fall": 0.33, "slew_fall": 0.14})
    assert calls[0]["may_fail"] == []


def test_settled_capture_that_misses_fails(monkeypatch, flop):
    fake_spice(monkeypatch, {"level0": 0.0, "level1": 0.9, "level2": 0.0, "delay1": 0.3e-9, "slew1": 0.2e-9,
                             "delay2": 0.3e-9, "slew2": 0.2e-9})
    with pytest.raises(DatasheetError, match="Q is not 1 after clock edge 2"):
        flopsheet.clock_to_q(flop, PORTS, "dsdff.spice", TYPICAL, "unused", 0.0966, 0.0234)


def test_setup_probe_lets_a_probe_miss(monkeypatch, flop):
    values = {f"level{index}": 1.2 * (index % 2) for index in range(6)}
    values.update(level5=0.0, delay1=0.4e-9, slew1=0.2e-9, delay3=0.43e-9, slew3=0.2e-9)
    calls = fake_spice(monkeypatch, values)
    probe = flopsheet.setup_probe(flop, PORTS, "dsdff.spice", TYPICAL, "unused", "rise",
                                  flopsheet.Constraint(0.1, 0.0966, 0.3294), 0.0234)
    assert calls[0]["may_fail"] == ["delay3", "slew3", "delay5", "slew5"]
    assert probe["short_ns"] == pytest.approx(0.07)
    assert flopsheet.push_out(probe["at"], probe["reference"]) == pytest.approx(0.075)
    assert flopsheet.push_out(probe["short"], probe["reference"]) is None


@pytest.mark.parametrize("setup_ns, short", [(0.1, 0.07), (0.02, 0.01), (-0.05, -0.065), (0.0, -0.01)])
def test_short_probe_sits_well_before_the_setup(setup_ns, short):
    assert flopsheet.short_of(setup_ns) == pytest.approx(short)


def probe_result(at_delay, short_delay):
    reference = {"captured": True, "delay": 0.4}
    at = {"captured": at_delay is not None, "delay": at_delay}
    short = {"captured": short_delay is not None, "delay": short_delay}
    return {"reference": reference, "at": at, "short": short, "short_ns": 0.07}


@pytest.mark.parametrize("at_delay, short_delay, passed", [
    (0.4 * 1.099, None, True),
    (0.4 * 1.101, None, False),
    (None, None, False),
    (0.4, 0.4 * 1.101, True),
    (0.4, 0.4 * 1.099, False),
])
def test_setup_check_just_inside_and_past_the_push_out(at_delay, short_delay, passed):
    check = flopsheet.setup_check("dsdff", "rise", flopsheet.Constraint(0.1, 0.0966, 0.3294),
                                  probe_result(at_delay, short_delay), "typ")
    assert check.passed == passed
    if not passed:
        with pytest.raises(DatasheetError, match="dsdff setup, D rising, typ: 0.1 ns in the datasheet, (push-out|no capture)"):
            flopsheet.judge([check])


def test_nets_that_leave_their_rail_are_named():
    start = {"xdut.m": 1.19, "xdut.s": 0.01, "xdut.stack": 0.6, "q": 1.2}
    assert flopsheet.held_at_rail(start, {"xdut.m": 1.1, "xdut.s": 0.11, "xdut.stack": 0.0, "q": 1.2}, 1.2) == []
    assert flopsheet.held_at_rail(start, {"xdut.m": 1.07, "xdut.s": 0.13, "xdut.stack": 0.0, "q": 0.6}, 1.2) == [
        "xdut.m", "xdut.s", "q"]


def test_leakage_of_each_vector_and_a_flipped_state(monkeypatch, flop, tmp_path):
    netlist = tmp_path / "dsdff.spice"
    netlist.write_text(".subckt dsdff CLK D Q VDD VSS\nX0 m CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "X1 Q m VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    stored = flopsheet.Stored("Q", 420.0, 1, [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}])
    answers = iter([{"net0": 0.0, "net1": 1.2}, {"leak": 410.0, "net0": 0.01, "net1": 1.19},
                    {"net0": 0.0, "net1": 1.2}, {"leak": 430.0, "net0": 0.0, "net1": 1.2}])
    monkeypatch.setattr(flopsheet.spice, "run", lambda deck, **keywords: next(answers))
    assert flopsheet.run_leakage(flop, PORTS, netlist, TYPICAL, tmp_path / "runs", stored) == [410.0, 430.0]
    answers = iter([{"net0": 0.0, "net1": 1.2}, {"leak": 410.0, "net0": 0.6, "net1": 1.19}])
    with pytest.raises(DatasheetError, match="xdut.m left its rail"):
        flopsheet.run_leakage(flop, PORTS, netlist, TYPICAL, tmp_path / "runs", stored)
    answers = iter([{"net0": 0.0, "net1": 1.2}, {"leak": 410.0, "net0": 0.0, "net1": 0.3}])
    with pytest.raises(DatasheetError, match="Q is at 0.3 V in state Q, not at 1"):
        flopsheet.run_leakage(flop, PORTS, netlist, TYPICAL, tmp_path / "runs", stored)


# TEXT

def sheet_of(flop, kit_flop):
    states = {}
    for name, figures in ((flop.cell, flop), (kit_flop.cell, kit_flop)):
        for corner in datasheet.CORNERS:
            states[(name, corner)] = flopsheet.stored_states(figures, "Q")[0]
    checks = [flopsheet.setup_check("dsdff", "rise", flop.constraint("setup", "rise"), probe_result(0.41, None),
                                    "typ")]
    checks.append(datasheet.Check("dsdff area", "um2", 25.4016, 25.4016, "LEF width times height", floor=0.001))
    return {"cell": flop.cell, "kit": kit_flop.cell, "ours": {corner: flop for corner in datasheet.CORNERS},
            "theirs": {corner: kit_flop for corner in datasheet.CORNERS}, "size": (5.28, 3.78, 11),
            "kit_size": (13.92, 3.78, 29), "pins": flopsheet.pin_pairs(flop, kit_flop), "states": states,
            "excluded": ["!CLK&!D&!RESET_B&!Q&Q_N"],
            "constraint_point": {"data": 0.0966, "clock": 0.3294, "pulse": 0.3294}, "checks": checks,
            "runs": [["lib", "`make lib`", "abc1234", "2026-12-19"]], "command": "python -m ixlib.datasheet dsdff"}


def test_sheet_of_a_flop_beside_the_kit_flop(flop, kit_flop):
    text = flopsheet.render(sheet_of(flop, kit_flop))
    assert text.splitlines()[0].startswith("<!-- Written by python -m ixlib.datasheet dsdff")
    assert "whose RESET_B is held high in every run" in text
    assert "In dsdffr, RESET_B clears Q while low, so it is held inactive throughout." in text
    # Larger of rise (0.422, 0.322) and fall (0.622, 0.352) of each cell
    assert f"is {0.622 / 0.352:.2f} times that of dsdffr" in text
    assert "| rising edge | 1 | 1 |" in text
    assert "| CLK | input | 2.10 | 2.80 | clock |" in text
    assert "| RESET_B | input, dsdffr only |  | 5.10 | held high |" in text
    assert "| Q_N | output, dsdffr only |  |  | IQN |" in text
    assert "| typ_1p20V_25C | 0.0234 | rise | 0.422 | 0.322 | 0.522 | 0.122 |" in text
    assert "| slow_1p08V_125C | 0.0648 | fall | 0.623 | 0.362 | 0.723 | 0.162 |" in text
    assert "| typ_1p20V_25C | Setup, D rising | 0.122 | 0.152 |" in text
    assert "| typ_1p20V_25C | Hold, D rising | -0.022 | -0.052 |" in text
    assert "| typ_1p20V_25C | Pulse width, CLK low | 0.320 | 0.520 |" in text
    assert "| typ_1p20V_25C | 1 | 420.0 | 640.0 (largest of 2) |" in text
    assert "The state of dsdffr with RESET_B low is left out." in text
    assert "the table gives the largest" in text
    assert "| dsdff setup, D rising, typ | 0.122 ns | push-out 2.5% at 0.122 ns, no capture at 0.07 ns |" in text
    for section in text.split("\n## ")[1:-1]:
        assert "(run" in section, section.splitlines()[0]


def test_sheet_names_the_largest_state_only_where_there_is_a_choice(flop):
    sheet = sheet_of(flop, flop)
    sheet["excluded"] = []
    text = flopsheet.render(sheet)
    assert "the table gives the largest" not in text and "largest of" not in text
    assert "| typ_1p20V_25C | 1 | 420.0 | 420.0 |" in text


# RUN RECORDS

@pytest.mark.parametrize("status, clean", [("?? build/new.txt\n", True), (" M doc/datasheets/ixdff_1.md\n", True),
                                           (" M ixlib/flopsheet.py\n", False)])
def test_sheet_refuses_a_changed_tree(monkeypatch, status, clean):
    answers = {"rev-parse": "abc1234\n", "status": status}
    monkeypatch.setattr(datasheet, "_git", lambda *words, root=None: answers[words[0]])
    if clean:
        datasheet.require_clean()
    else:
        with pytest.raises(DatasheetError, match="changes since abc1234; commit them first"):
            datasheet.require_clean()


def test_combinational_cell_is_no_flop():
    assert not flopsheet.is_flop(CASES / "datasheet_cell.lib", "dsinv")
    with pytest.raises(DatasheetError, match="0 cells named dsnone"):
        flopsheet.is_flop(LIBERTY, "dsnone")


def test_command_reports_an_error_of_the_flop_sheet(tmp_path):
    # Run as python -m, where this module's DatasheetError and flopsheet's are two classes.
    import subprocess
    import sys

    process = subprocess.run([sys.executable, "-m", "ixlib.datasheet", "dsnone", "--out", str(tmp_path),
                              "--work", str(tmp_path / "work")], capture_output=True, text=True,
                             cwd=Path(datasheet.__file__).resolve().parent.parent)
    assert process.returncode == 1
    assert process.stderr.startswith("ixlib.datasheet: ") and "Traceback" not in process.stderr
