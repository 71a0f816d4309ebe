Design review
=============

The plan of ixlib was reviewed before any design work, and a second set of cases was raised later by reading the plan and the statement of work. This table keeps the result. Each row gives the failing case, its severity, the fix taken into the plan or the reason for none, and the test or run that covers it. A row whose part is not built yet names that part's key in signoff/pending, where the rule for the part is written down until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit's .spiceinit finds its models through $PDK_ROOT/$PDK, and this machine sets PDK to another kit, so every ngspice run dies on a missing OSDI library and cornerMOSlv.lib.
     - high
     - ixlib/spice.py sets PDK=ihp-sg13g2 and PDK_ROOT for every ngspice subprocess, and the Makefile exports both.
     - tests/test_spice.py runs a one-device deck through the runner with PDK set to the made-up kit nokit and with PDK unset, and both give a result.
   * - R2
     - The divider's STA read only ixlib Liberty. The kit buffers that the flow adds at the ports became black boxes, the clocks were unclocked, and slacks of 1e+30 passed "at least 0".
     - high
     - The STA script reads the kit's Liberty of the same corner, prints clock and endpoint counts, and fails on a black box, an unclocked or unconstrained pin, 1e+30 or "No paths found".
     - Not built. plan:part:divider_sta carries the negative case (a netlist with one kit buffer and only ixlib Liberty must fail).
   * - R3
     - ixstfilt_1 has Y = A, so the resizer takes it for a buffer and removes it in front of an output port, and repair may swap our inverters for kit ones.
     - high
     - Every ixlib instance is dont_touch before the first repair step, and every ixlib cell dont_use.
     - Not built. plan:part:flow_check compares each ixlib cell's count in the synthesised netlist and 6_final.odb, with a negative case without dont_touch.
   * - R4
     - The flops have no reset, so every copy starts at X in Icarus, the vote stays X, and a 1 Hz check written with != passes silently.
     - medium-high
     - The block testbench deposits start states (all zeros, all ones, one copy disagreeing), compares with === and !==, and fails on X at an output.
     - Not built. plan:part:icarus, including a run left at X that must fail.
   * - R5
     - The stock platform's FILL_CELLS places decap cells after routing, whose Metal1 breaks M1.b beside routed Metal1.
     - medium
     - FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only.
     - Not built. signoff's routed check (ixlib:routed) and the no-decap check of plan:part:flow_check.
   * - R6
     - A setup bisection on a flop probes a point where the flop does not capture, the measure fails, and a "failed measure stops the run" rule leaves the flops with no Liberty.
     - high
     - Inside a search a missed capture is an outcome judged by a measure that always returns. Both ends are probed first, and an unbracketed search stops with cell, corner and step named. Bench measures that may fail are listed in may_fail.
     - ixlib/spice.py returns an allowed-to-fail measure as None and raises on any other failed measure (tests/test_spice.py). The searches of ixlib/char/sequential.py judge capture from Q at the end of the window, and tests/test_sequential.py holds the canned cases: test_failed_capture_at_a_midpoint_lets_the_search_go_on, test_ends_that_do_not_bracket_stop_the_search, test_garbled_line_inside_a_search_stops_it and test_garbled_line_outside_a_search_stops_the_run. ixdff_1 and sg13g2_dfrbp_1 were characterised at both CI corners, where every search must bracket its answer, so its short end is a probe that fails, and signoff's arcs check passed ixdff_1's setup and hold at both corners.
   * - R7
     - A reversed injection source still integrates to the right charge, never upsets the node, and tmr_masks_upset reads 1 even with the voter removed.
     - high
     - The sense is set from the node's value before the strike, the struck node must move toward the opposite rail within 20 ps, a plain ixdff_1 storage node must upset inside the range, and tmr_control must read 0.
     - The flop half is built. Every storage node of ixdff_1 upsets inside 0 to 200 fC (least 10.5 fC at s with Q=1 and CLK low, extracted, doc/study.md). The search of that node was run again with the source reversed and stopped on the sense error, and tests/test_qcrit_flop.py holds the behaviour (test_cell_searches_storage_in_its_phase_and_reverses_the_least, test_reversed_search_that_passes_the_sense_check_stops, test_clocked_state_and_both_senses_on_the_schematic). tmr_control waits for the TMR cells, under ixlib:spec:tmr_control.
   * - R8
     - In ixtmrdff_st_1 the filter blocks every voter glitch up to 200 fC, while the output inverter upsets Q at about 35 fC and belongs to no node class, so the cell's lowest Qcrit reads as unbounded.
     - high
     - nodes.toml has the classes storage, voter, filter and output. Voter nodes are also reported at the voter output. An unbracketed search reports a named result, never a number.
     - Not built. plan:part:study and plan:cell:ixtmrdff_st_1.
   * - R9
     - An ST inverter still has a VTC gain above 1 at 0.05 V, so a gain-1 search over 0.05 V to 1.2 V returns the end of its range.
     - medium
     - Supply searches run from 0.02 V and probe both ends first.
     - Not built. plan:part:study, with a case where the bottom end already works reported as unbracketed.
   * - R10
     - A plain operating point leaves a cross-coupled pair at mid-rail drawing 27 uA, so leakage would be read from an arbitrary state.
     - medium
     - The state is set by a clocked transient, and every listed node must be within 10% of its rail and match the `when` state before the current is read.
     - The characteriser sets both stored states of ixdff_1 with one clocked transient, checks every node of cells/ixdff_1/nodes.toml against its level before and after the operating point, and reads leakage only then. tests/test_sequential.py: test_storage_node_at_half_supply_is_refused, test_node_level_just_inside_ten_percent_passes and test_own_flop_without_a_node_list_fails. ixdff_1 at slow_1p08V_125C reads 1082 pW with Q=0 and 908 pW with Q=1 (lib/ixlib_slow_1p08V_125C.lib), and signoff's arcs check agrees within its 1.35 bound.
   * - R11
     - Characterisation as first planned needs about 7,700 transients, and ixtmrdff_st_1 at slow alone would take 84 minutes on 2 cores.
     - high
     - 3 x 3 constraint grids, one-edge runs from a saved state, seeded searches and tables split across sessions, with run counts and wall times printed.
     - doc/ci_budget.md keeps the measured times, with ixdff_1 at slow_1p08V_125C measured (508 runs). The timing of the TMR cells comes with them, under plan:part:ci_budget. See also S5 below.
   * - R12
     - Running the whole study inside signoff needs at least 40 minutes on 2 cores before signoff's own checks.
     - high
     - Only benches behind spec rows run in signoff. The charge map and supply study run in `make study` at typical.
     - The stage times that .ci/run prints and doc/ci_budget.md. plan:part:study keeps the study out of CI.
   * - R13
     - tmr_masks_upset struck one copy only, so a voter whose C input reads copy 2 passes LVS, logic and Icarus and ships with one copy unprotected.
     - high
     - Every storage node of every copy is struck, in its storing phase, with both held values.
     - Not built. plan:fault:ixtmrdff_1_voter_reads_copy2 must fail spec:tmr_masks_upset.
   * - R14
     - The area stretch of 2.6 times sg13g2_dfrbp_1 needs a denser layout than the kit's own flop, and a stretch row that never fails could never leave the open list.
     - medium
     - The area stretch is 2.8 times sg13g2_dfrbp_1 (147.33 um2), to be set again from the first floorplan, and stretch rows never stand in signoff/pending.
     - tests/test_pending.py fails when signoff/pending names a stretch row. The tmrst_area figure comes with plan:cell:ixtmrdff_st_1.

Second review
-------------

These cases were raised by reading the plan, with nothing simulated. Each holds for the plan as it was written. None of the parts they touch is built yet, so no simulation was run for them, and each rule now stands in the open list under the part's key.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Setup, hold and pulse width of a TMR cell are judged at the voted Q, which needs only two copies. Liberty then allows a data edge that one copy misses, and a single strike on another copy flips Q.
     - high
     - Every constraint search of a TMR cell judges capture and the 10% push-out at each copy's own output and writes the worst copy's value to Liberty.
     - Not built. plan:cell:ixtmrdff_1 and plan:cell:ixtmrdff_st_1.
   * - S2
     - The filter rows do not name a pulse polarity. The guard gate blocks a high-going pulse for the delay path's rising delay and a low-going one for its falling delay, so one polarity can pass the row while the other fails.
     - high
     - Every filter search runs high-going and low-going pulses and reports the smaller blocked width and the larger passed width. The row descriptions in signoff/ixlib.limits.toml say so.
     - Not built. ixlib:spec:filter_blocks, ixlib:spec:filter_passes and ixlib:spec:tmrst_blocks, with picker tests in both orders.
   * - S3
     - The D inputs of the discrete stage 15 are not given. With each flop fed from its own inverted Q, copies that power up apart toggle apart for ever, and the next single upset defeats the vote.
     - high
     - All three D inputs come from the inverted output of one named voter, so the copies agree after one clock.
     - Not built. plan:block:ixdiv15. The Icarus run starts with one copy disagreeing, applies one clock, upsets another copy and requires correct outputs (plan:part:icarus).
   * - S4
     - stmaj_hysteresis sweeps C with A = 1 and B = 0 only, where just the feedback nMOS acts, so a weak or disconnected feedback pMOS passes.
     - medium
     - The bench sweeps each input up and down with the other two at 1,0 and at 0,1 and reports the least of the six. The row description says so.
     - benches/stmaj.sp runs the six DC sweeps and ixlib/hysteresis.py picks the least, tested with the least first and last, a missing, garbled or twice-printed level and a failed measure (tests/test_stmaj.py), and checked against separate DC sweeps. The row itself stays open because the cell misses it (U1), and the open-feedback fault waits for a drawn ixstmaj3_1 (plan:fault:ixstmaj3_1_open_feedback).
   * - S5
     - Four constraint tables (setup and hold for each D edge) make about 281 runs a flop and corner, not 150. Characterisation then needs about 30 minutes for two corners on 2 cores, and CI about 75 minutes.
     - high
     - The budget is recounted in doc/ci_budget.md with smaller clock-to-Q and constraint grids for the TMR cells.
     - The recount in doc/ci_budget.md. It stays open as plan:part:ci_budget until the characteriser lands and the arcs check passes on the smaller grids.

Review of the turn-2 changes
----------------------------

The changes to the plan after the first cell (routing lessons, TMR cells assembled from sub-cells, the thesis's definitions of I0, I1 and I2, the six-sweep stmaj row) and the next three work orders were reviewed once more, and each finding below was shown with a run or a count.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The critical-charge search probes both ends first and requires the struck node to move within 20 ps, but at the 0 fC end nothing is injected and the node stays put, so every search would stop with a sense error before its first step.
     - high
     - The sense check applies to strikes above 0 fC. The 0 fC end is a run with no strike, which must not upset.
     - ixlib/study/qcrit.py runs the 0 fC end with no strike and checks the sense only above it. tests/test_qcrit.py holds a search from 0 fC that runs to a number, a strike at 0 fC that upsets and stops the search, and a reversed source that ends in the sense error.
   * - T2
     - The ratio sweep reaches I1/I0 = 0.1, which makes the series devices narrower than the model's 0.15 um, and ngspice runs them without a warning. The L sweep at equal W/L gives devices wider than one finger in the row, while the generator has no fingers.
     - medium-high
     - Points that cannot be drawn are marked so in the plots and never chosen.
     - `make thesis` marks such points in doc/thesis_rerun.md and its plots, and tests/test_thesis.py holds the drawability rule just inside and just past each limit and refuses an undrawable point in the choice. sizing/ixlib.csv cites the run that chose its sizes.
   * - T3
     - In a mirror majority with one feedback pair on the C-branch nodes, four of the six sweeps have one feedback device alone on the switching path. Hysteresis of ixst_inv_1 with one device held off fell to 0.109 V and 0.112 V at slow, so ratios chosen with both devices acting leave the voter's row with almost no margin.
     - high
     - The ratio sweep reports one-device hysteresis at slow, and the ratios are chosen so that one device alone gives at least 0.10 V. The stmaj row's wording says that one device alone acts in four sweeps.
     - The one-device hysteresis of every ratio point at slow in doc/thesis_rerun.md. The premise did not carry over to the voter, where the first structure read 7.5 mV at slow (U1). The ST construction puts both feedback devices on every sweep, so the plan dropped the one-device clause in the turn-3 review. `make thesis` at c7f4ca1 chose again on the whole inverter's hysteresis at slow (at least 0.10 V) and took I2/I0 = 0.2 (0.176 V at slow, and 0.060 V with N2 held off, which no longer gates). tests/test_thesis.py holds the new rule just below and at 0.10 V and accepts a point that the old clause refused.
   * - T4
     - At the kit's 7 x 7 grid with every side state, the first four cells and the two kit cells need about 1,370 transients a corner, and CI with the TMR pair comes to about 61 to 67 minutes.
     - medium-high
     - 5 x 5 delay grids in CI, a largest transient step of 10 ps, kit cells characterised in `make study` outside CI.
     - ixlib/char/setup.py holds the 5 x 5 grid and the step. signoff's arcs check passes on the 5 x 5 tables of ixst_inv_1 at both corners. doc/ci_budget.md keeps the measured characterisation time with its run, and `make kit-char` runs the kit cells outside `make test`.

Findings while building the voters
----------------------------------

Both rows come from runs on the schematic of ixstmaj3_1, before any layout was drawn. They are faults of the structure that the plan gives the cell, so ixstmaj3_1 is not drawn, and its structure goes back to the plan for a review before it is.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The Schmitt feedback pair on the C-branch nodes gives almost no hysteresis. A feedback device raises the switching level only while the series device between its node and yn is held off by the swept input, as in ixst_inv_1. In the voter that series device is driven by a side input, so nc follows yn and MNF has almost no gate drive at the fold. The least of the six sweeps is 9.0 mV at typ_1p20V_25C and 7.5 mV at slow_1p08V_125C, and no sweep reaches 19 mV, against the row's 0.10 V. A probe on the schematic that gated MNA2 and MPB2 by C as well brought the C sweeps back to the hysteresis of ixst_inv_1, which points at that cause.
     - high
     - None inside the plan's 14-device structure. A structure that puts the hysteresis on each input (for example ST inverter stages on A, B and C into a mirror majority) meets the row by construction, at more devices, energy and area, and needs the plan changed and reviewed.
     - `signoff sim signoff/ixlib.toml stmaj --schematic` on 2026-12-20, on the schematic of commit b988a08 with the bench as committed in 49f238e. The plan now builds ixstmaj3_1 by the ST logic family thesis's construction (two copies of the mirror's network a side, NF and PF on the nodes x and z between them), so every sweep meets both feedback devices. On the drawn and extracted cell the stmaj bench reads a least of 315.8 mV at typ_1p20V_25C and 264.3 mV at slow_1p08V_125C, and spec:stmaj_hysteresis is met in `signoff run` at a31b9f6. The open-feedback fault (tests/faults/ixstmaj3_1_open_feedback.patch) is caught by lvs and by that row, whose least falls to -0.2 mV at typ and -2.1 mV at slow.
   * - U2
     - In two input states the feedback device fights a rail device that is fully on. With A = B = 0 and C = 1, yn is high, so MNF pulls nc up while MNC pulls it down, and with A = B = 1 and C = 0, MPF and MPC fight on pc. The schematic draws 102 uA and 76 uA from VDD in these states at typ_1p20V_25C (54 uA and 43 uA at slow_1p08V_125C), against 0.1 to 0.9 nA in the other states. The outputs stay at their rails, so a check of the output levels alone does not see it.
     - high
     - None inside the plan's structure, because any feedback device on an internal node of a branch is on whenever the output is high or low through another branch while that branch's rail device is on. Hysteresis on the inputs avoids this as well.
     - `python scripts/stmaj_static_current.py` (an operating point in each of the eight states at both corners) at commit d5c50f5 on 2026-12-20. The specification now holds every cell to 10 nA in spec:static_current, judged by the leak bench (`python -m ixlib.leak`, run by signoff at both CI corners on the extracted cells). The new structure has no feedback device on a node that a conducting rail device holds, and the leak bench reads the drawn ixstmaj3_1 at 0.148 nA at typ_1p20V_25C and 1.21 nA at slow_1p08V_125C (`signoff run` at a31b9f6). tests/test_leak.py keeps the first structure in tests/cases/ixstmaj3_1_first.cdl and runs it through the bench's code at typ_1p20V_25C, where it must exceed the row's limit (it reads about 102 uA with A = B = 0 and C = 1).

Findings while building the flip-flop
-------------------------------------

These rows come from drawing and characterising ixdff_1 and from the energy bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The VDD column of ixst_inv_1 merged with P0's contact Metal1 into a piece wider than 0.3 um that ran 1.06 um along the cell's side at 0.09 um from it. A neighbour with a wire 0.09 um inside its own side over more than 1 um breaks M1.e (0.22 um beside wide Metal1), although abutment with the kit's cells and with ixmaj3_1 was clean. It showed when the Q wire of ixdff_1 was first drawn at that distance.
     - medium
     - The generator keeps Metal1 wider than 0.3 um at least 0.11 um inside the sides, and ixst_inv_1's devices and wires moved 0.02 um to the left, which took pin A from the track at 1.44 um to the one at 0.96 um. Its LEF, Liberty and datasheet were written again.
     - tests/test_layout.py (test_wide_metal_keeps_the_wide_spacing_margin and test_metal_of_exactly_the_wide_width_keeps_the_narrow_margin), and signoff's abutment check of all three cells at 976832e.
   * - F2
     - With a clock-to-Q criterion of a 10% push-out, ixdff_1 holds at -41 ps for a rising D but at +13.7 ps for a falling D at typ_1p20V_25C (+27.3 ps at slow_1p08V_125C). A hold this close to zero leaves little room for the probe 30% short of it.
     - low
     - None taken, because signoff's arcs check finds that the flop works at both holds and is disturbed 30% short of them, at both corners. A larger margin would need a slower clock path or a faster data path, and neither was tried.
     - signoff's arcs check in the CI run at 4bf3d80. The datasheet probes setup only, not hold.
   * - F3
     - With each flop's supply an ideal source, ngspice's energy integral and the trapezoid integral of the raw current differed by up to 1.6%, and the energy moved by up to 1.4% between 5, 10 and 20 ps steps, because each edge's supply current was a spike a few steps wide.
     - medium
     - Each device's supply sits behind 2 ohm and 100 pF. Without the filter, in 1 ps steps, the energies differ from the filtered ones in 20 ps steps by at most 0.34%.
     - The comments of benches/energy.sp, which name those runs, and the energy_check row, met at both corners in CI (largest mismatch 0.12%).

Review of the turn-3 changes
----------------------------

The new ixstmaj3_1 structure (the thesis's ST construction applied to the mirror), the static-current row and the CI levers were reviewed once more, and each finding below was shown with a run on the schematic. Neither part is built yet, so both rows name the keys that hold them open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - At its smallest probe sizes the new structure reads 6.8 fC at yn in state 010 against 12.7 fC for the mirror, because yn is restored through two network copies in series and a strike that pulls yn down turns PF on. Hysteresis reads 294 to 354 mV at slow for every probe size, so a sizing rule on hysteresis alone never binds.
     - high
     - ixstmaj3_1 is sized for the least energy among points whose least sweep at slow is at least 0.12 V and whose least voter-node charge is at least that of ixmaj3_1 on its schematic. The 1.5 times aim stays a study figure.
     - The sizing run `python -m ixlib.stmaj_sizing --qualifying 3 --searched 6` at 4e9fedf (doc/stmaj_sizing.md), named in sizing/ixlib.csv, chose 0.32/0.46 um rail copies, 0.32/0.64 um output copies, a 0.15/0.22 um feedback pair and a 0.80/1.20 um output inverter, whose least over yn, x and z is 12.30 fC against ixmaj3_1's 12.30 fC on the schematic and whose least sweep at slow is 264 mV. On the extracted cells the least is 12.70 fC against 12.89 fC (0.99 times), so the plan's aim of 1.5 times is missed, and doc/study.md gives every node and state.
   * - V2
     - The CI budget left out the strike benches. One strike transient of three schematic ixdff_1 cores and a voter took 17.9 s of processor time at slow, so one strike a run would need about 17 minutes for the masking rows of both TMR cells, and a fault rerunning a row doubles its share.
     - high
     - Strikes share transients, and the masking and control rows are split per TMR cell so that a fault on one cell reruns only its own bench.
     - The split rows (tmr_masks_upset, tmrst_masks_upset, tmr_control, tmrst_control) came in with the locked limits and stand in signoff/pending until their benches exist. doc/ci_budget.md times the landing of ixstmaj3_1 on two cores and carries the extrapolation with the strike benches. plan:part:ci_budget stays open until the TMR cells are measured.

Findings while making the turn-3 repairs
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - ngspice's row limit (`stop after`) counts only the rows that an analysis keeps. A transient with a start time computes every step before it without counting them, so such a run was not bounded by the limit. The flop state run of the characteriser started at 3.3 ns.
     - medium
     - ixlib/spice.py refuses a transient whose start time is not 0, and the state run now starts at 0. Its Liberty came out byte-identical at both corners.
     - tests/test_spice.py (a `tran` command and a `.tran` card with a start time are refused, and starts of 0, 0n, uic and none pass).
   * - L2
     - The energy bench ran its 16-cycle transient twice in every run, because ngspice -b runs the `.tran` card again after a `.control` block that has already run it.
     - low
     - The control block ends with quit. The printed energies are unchanged at both corners.
     - `signoff sim signoff/ixlib.toml energy` before and after the change, and the timing in doc/ci_budget.md.


Findings while drawing ixstmaj3_1
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - Both network copies share the layout's middle channel, which must hold four tracks (x, C, the yn link to the feedback gates and z), so the tallest nMOS and the tallest pMOS of the two copies together are bounded (nMOS plus pMOS at most 0.96 um, or a pMOS up to 0.66 um beside nMOS under 0.30 um). A first sweep with the pMOS width at a fixed 1.44 times the nMOS width, up to 0.64/0.92 um, found two qualifying points among the 58 it searched, with output copies of 0.48/0.69 um and 0.64/0.92 um, and neither can be drawn. Magic also draws a width on an odd 5 nm step 5 nm wider, so such a cell fails lvs.
     - high
     - The sweep runs nMOS/pMOS pairs inside that envelope on a 10 nm step, and the choice asks the layout generator to draw each candidate before its charge is searched.
     - tests/test_layout.py draws the output-copy pMOS at 0.64 um and refuses 0.65 um with the channel named, and tests/test_stmaj_sizing.py holds the draw callback in the choice. doc/stmaj_sizing.md lists every point with what refused it.
   * - W2
     - The chosen point meets the critical-charge floor with no margin: 12.30 fC on the schematic against ixmaj3_1's 12.30 fC, within the search's step of 0.195 fC, at yn in state 010. The wider points that the layout draws read less or cost more energy. After extraction ixstmaj3_1 reads 12.70 fC and ixmaj3_1 12.89 fC.
     - medium
     - None taken inside the row template. More charge at yn needs wider output-copy pMOS devices than the shared middle channel leaves, that is a second finger or a taller cell, and the rule of the plan is met on the schematic as it stands.
     - The extracted table of both voters in doc/study.md (`make study`).
   * - W3
     - With the plan's probe sizes the open-feedback fault left one A sweep of the extracted cell without a crossing at slow_1p08V_125C, so ixlib.hysteresis stopped on the failed measure and signoff's faults check counted no catch, although typ read -0.213 V. At the chosen sizes both corners give a value (-0.2 mV at typ and -2.1 mV at slow) and the row fails as it should.
     - low
     - None taken, because the bench, the fault and the row stay as committed. Whether the fault is caught is decided again by the faults check at every landing.
     - signoff's faults check (ixstmaj3_1_open_feedback_lvs and ixstmaj3_1_open_feedback_hysteresis) in `signoff run` at a31b9f6.
