*Written by `python -m ixlib.study --report` from the results in build/study/qcrit and build/study/energy; rerun it rather than edit this file.*

# Voter study

## Critical charge of the voters

Every strike node of ixmaj3_1 and ixstmaj3_1 was struck in each input state with a double-exponential current, and the least charge that upsets the voter output Y was searched for. The table gives that charge in fC at typ_1p20V_25C. States are written ABC, and "> 200" means that 200 fC did not upset. The least of each cell is in bold.

| cell | node | class | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ixmaj3_1 | yn | voter | 20.9 | 13.3 | **12.9** | 16.2 | 13.3 | 16.0 | 16.0 | 27.0 |
| ixmaj3_1 | nab | voter | > 200 | > 200 | **12.9** | > 200 | > 200 | > 200 | > 200 | > 200 |
| ixmaj3_1 | pab | voter | 83.2 | 39.5 | > 200 | > 200 | 22.3 | 16.0 | > 200 | > 200 |
| ixmaj3_1 | nc | voter | > 200 | > 200 | **12.9** | > 200 | 13.3 | > 200 | > 200 | > 200 |
| ixmaj3_1 | pc | voter | 61.5 | 25.2 | 43.8 | 16.4 | 43.2 | 16.2 | > 200 | > 200 |
| ixmaj3_1 | Y | output | 22.1 | 22.5 | 22.7 | 18.4 | 22.7 | 18.4 | 18.4 | 18.0 |
| ixstmaj3_1 | yn | voter | 18.4 | 13.3 | **12.7** | 14.3 | 12.9 | 14.3 | 14.3 | 20.5 |
| ixstmaj3_1 | x | voter | 89.5 | 63.3 | 56.2 | > 200 | 59.6 | > 200 | > 200 | > 200 |
| ixstmaj3_1 | z | voter | 42.4 | 32.0 | 32.6 | 50.2 | 33.2 | 47.1 | 53.7 | 80.5 |
| ixstmaj3_1 | nab0 | voter | > 200 | > 200 | 180.1 | > 200 | > 200 | > 200 | > 200 | > 200 |
| ixstmaj3_1 | nc0 | voter | > 200 | > 200 | 107.8 | > 200 | 126.6 | > 200 | > 200 | > 200 |
| ixstmaj3_1 | nab1 | voter | > 200 | > 200 | **12.7** | > 200 | 44.5 | > 200 | 70.7 | > 200 |
| ixstmaj3_1 | nc1 | voter | > 200 | 40.6 | 13.1 | > 200 | 13.5 | > 200 | > 200 | > 200 |
| ixstmaj3_1 | pab0 | voter | > 200 | > 200 | > 200 | > 200 | > 200 | > 200 | > 200 | > 200 |
| ixstmaj3_1 | pc0 | voter | > 200 | > 200 | > 200 | 149.6 | > 200 | 117.6 | > 200 | > 200 |
| ixstmaj3_1 | pab1 | voter | 28.3 | 18.9 | 147.9 | 37.3 | 16.6 | 14.3 | > 200 | > 200 |
| ixstmaj3_1 | pc1 | voter | 29.7 | 19.5 | 21.7 | 14.6 | 21.9 | 14.8 | 34.2 | > 200 |
| ixstmaj3_1 | Y | output | 43.6 | 44.1 | 44.5 | 33.6 | 44.3 | 33.6 | 33.4 | 33.0 |

| cell | least critical charge (fC) | where | netlist | run |
|---|---:|---|---|---|
| ixmaj3_1 | 12.9 | yn in 010, nab in 010, nc in 010 | extracted | `python -m ixlib.study --no-report --jobs 4 ixmaj3_1 ixstmaj3_1 ixdff_1`, commit a31b9f6, 2026-12-20 13:15 UTC |
| ixstmaj3_1 | 12.7 | yn in 010, nab1 in 010 | extracted | `python -m ixlib.study --no-report --jobs 4 ixmaj3_1 ixstmaj3_1 ixdff_1`, commit a31b9f6, 2026-12-20 13:17 UTC |

The least critical charge of ixstmaj3_1 is **0.98 times** that of ixmaj3_1 (12.7 fC over 12.9 fC). The plan aims the ST voter at 1.5 times the mirror voter, that is 19.3 fC, so ixstmaj3_1 falls short of the aim by 6.6 fC.

| cell | least over the voter nodes (fC) | where | least at the output node (fC) | where |
|---|---:|---|---:|---|
| ixmaj3_1 | 12.9 | yn in 010 | 18.0 | Y in 111 |
| ixstmaj3_1 | 12.7 | yn in 010 | 33.0 | Y in 111 |

The least of ixmaj3_1 is set by a voter node (yn in 010, 12.9 fC), and its output node reads 18.0 fC at least. The least of ixstmaj3_1 is set by a voter node (yn in 010, 12.7 fC), and its output node reads 33.0 fC at least. In ixstmaj3_1 the feedback pair holds x and z, which read 32.0 fC at least (z in 001), while yn, which no feedback device holds, reads 12.7 fC at least (yn in 010). Over the voter nodes alone, ixstmaj3_1 reads 0.98 times ixmaj3_1.

### Set-up

- The strike is a current source on the node, `EXP(0 I0 td 10p td 100p)` in ngspice, so I(t) = I0 (exp(-t/100 ps) - exp(-t/10 ps)) after td and the charge is Q = I0 (100 ps - 10 ps).
- The sense of the source follows the node's simulated value at td in the run with no strike. A node above VDD/2 loses the charge (the source runs from the node to VSS) and a node below gains it. Every strike must move the node by at least 0.2 mV toward the opposite rail within 20 ps of td, or the run stops with a sense error.
- An upset is Y leaving the rail that the cell's function gives by more than 0.5 VDD at any time after td. This holds for the voter nodes (Y is the voter output) and for Y itself.
- Each search probes 0 fC and 200 fC first, then bisects 10 times, so the result is the least charge that upset, within 0.195 fC above the greatest that did not. The 0 fC end is the one run with no strike in each state, shared by the nodes of that state, and it must not upset. If 200 fC does not upset, the result is "> 200".
- Y drives one sg13g2_inv_1, from the kit's extracted netlist, whose output is left open. Inputs are ideal sources at the rails and VDD is 1.2 V.
- The transient starts from the DC operating point of the state and the strike starts at td = 200 ps. In the run with no strike, no node may drift by more than 0.05 mV over the whole run, which shows that the cell has settled.
- The upset window runs 2 ns from td. By its end the strike current has fallen to exp(-20) of I0, and a run that did not upset must have Y back within 0.1 VDD of its rail, or the run stops as undecided.
- The largest step is 1 ps, a tenth of the rise time constant, so that the rise of the current and the 20 ps sense window hold enough points.
- Simulator: `.option noinit klu method=gear reltol=1e-4 chgtol=1e-16`, mos_tt, one thread per ngspice run, at most 4 runs at a time.

### Checks in the runs

Over all 954 strikes of the runs below:

- The least movement toward the opposite rail in the first 20 ps was 113.38 mV (ixstmaj3_1 yn in 111 at 12.50 fC), against the 0.2 mV that counts.
- At 0.1953 fC, the least charge a search can reach, every node in every state was also struck once with the correct sense and once reversed. The correct sources moved the node by 1.20 mV at least (ixstmaj3_1 Y in 000). The reversed ones moved it -0.005 mV at most toward that rail (ixstmaj3_1 yn in 000, where a negative figure is a movement away), and every reversed source ended in the sense error.
- The numpy integral of the source current read back from each run's raw file was within 0.007% of the charge asked for (ixstmaj3_1 nc1 in 000 at 200.00 fC); 1% is allowed.
- The latest upset began 382 ps after td (ixstmaj3_1 nab1 in 110 at 70.70 fC).
- Of the strikes that did not upset, Y took at most 645 ps to come back within 0.1 VDD of its rail (ixstmaj3_1 nc1 in 011 at 200.00 fC), 0.32 of the window.
- The largest drift of any node in the runs with no strike was 3.1e-06 mV.

These nodes are more than 0.1 VDD from either rail before the strike. They float, or sit one threshold from a rail, in that state.

| cell | node | state | value (V) | sense |
|---|---|---|---:|---|
| ixmaj3_1 | nab | 010 | 1.030 | lose |
| ixmaj3_1 | nc | 010 | 1.029 | lose |
| ixmaj3_1 | pc | 011 | 0.190 | gain |
| ixmaj3_1 | nc | 100 | 1.029 | lose |
| ixmaj3_1 | pab | 101 | 0.190 | gain |
| ixmaj3_1 | pc | 101 | 0.190 | gain |
| ixstmaj3_1 | x | 000 | 1.025 | lose |
| ixstmaj3_1 | nab1 | 000 | 0.251 | gain |
| ixstmaj3_1 | nc1 | 000 | 0.252 | gain |
| ixstmaj3_1 | x | 001 | 0.990 | lose |
| ixstmaj3_1 | nab1 | 001 | 0.251 | gain |
| ixstmaj3_1 | nc1 | 001 | 0.989 | lose |
| ixstmaj3_1 | x | 010 | 0.993 | lose |
| ixstmaj3_1 | nab0 | 010 | 0.983 | lose |
| ixstmaj3_1 | nc0 | 010 | 0.983 | lose |
| ixstmaj3_1 | z | 011 | 0.244 | gain |
| ixstmaj3_1 | pc0 | 011 | 0.251 | gain |
| ixstmaj3_1 | pab1 | 011 | 0.244 | gain |
| ixstmaj3_1 | x | 100 | 0.993 | lose |
| ixstmaj3_1 | nc0 | 100 | 0.982 | lose |
| ixstmaj3_1 | nab1 | 100 | 0.993 | lose |
| ixstmaj3_1 | z | 101 | 0.244 | gain |
| ixstmaj3_1 | pab0 | 101 | 0.251 | gain |
| ixstmaj3_1 | pc0 | 101 | 0.251 | gain |
| ixstmaj3_1 | z | 110 | 0.249 | gain |
| ixstmaj3_1 | pab1 | 110 | 0.982 | lose |
| ixstmaj3_1 | pc1 | 110 | 0.249 | gain |
| ixstmaj3_1 | z | 111 | 0.212 | gain |
| ixstmaj3_1 | pab1 | 111 | 0.982 | lose |
| ixstmaj3_1 | pc1 | 111 | 0.981 | lose |

### Runs

| cell | command | commit | date | ngspice runs | wall time | netlist | netlist sha256 |
|---|---|---|---|---:|---:|---|---|
| ixmaj3_1 | `python -m ixlib.study --no-report --jobs 4 ixmaj3_1 ixstmaj3_1 ixdff_1` | a31b9f6 | 2026-12-20 13:15 UTC | 442 | 123 s | build/extracted/ixmaj3_1.spice (extracted) | f7c7e73e3357 |
| ixstmaj3_1 | `python -m ixlib.study --no-report --jobs 4 ixmaj3_1 ixstmaj3_1 ixdff_1` | a31b9f6 | 2026-12-20 13:17 UTC | 816 | 278 s | build/extracted/ixstmaj3_1.spice (extracted) | 2540467cfb23 |

## Critical charge of the flop

Each storage node of ixdff_1 was struck in the clock phase in which it stores, with CLK held at that level through the strike, and the output Q was struck in both phases. D was held equal to Q, and both held values were run. The table gives the least charge in fC that upsets, at typ_1p20V_25C. "not struck" marks a storage node outside its phase, and the least of each netlist is in bold.

| cell | node | class | Q=0, clock high | Q=1, clock high | Q=0, clock low | Q=1, clock low | least of the node |
|---|---|---|---:|---:|---:|---:|---:|
| ixdff_1 | m | storage | 10.9 | 13.1 | not struck | not struck | 10.9 |
| ixdff_1 | mb | storage | 24.8 | 20.9 | not struck | not struck | 20.9 |
| ixdff_1 | Q | output | 22.3 | 18.2 | 22.3 | 18.2 | 18.2 |
| ixdff_1 | s | storage | not struck | not struck | 12.9 | **10.5** | **10.5** |
| ixdff_1 | sb | storage | not struck | not struck | 19.3 | 23.0 | 19.3 |

| cell | least critical charge (fC) | where | netlist | run |
|---|---:|---|---|---|
| ixdff_1 | 10.5 | s with Q=1, clock low | extracted | `python -m ixlib.study --no-report --jobs 4 ixmaj3_1 ixstmaj3_1 ixdff_1`, commit 9f77c2e, 2026-12-20 13:22 UTC |

### Reversed source

- ixdff_1: the search of s with Q=1, clock low was run again with the source reversed (gain instead of lose). With the correct source it gives 10.5 fC. With the reversed one the node moved -5.94 mV toward the opposite rail in the first 20 ps of the 200 fC strike (a negative figure is a movement away), and the search stopped on the sense error.

### Set-up of the flop runs

- The strike, its sense, the sense check, the charge check and the search are those of the voters.
- The state is set by a clocked transient from the DC operating point, because a DC solve can leave a latch at mid-rail. CLK starts low, rises at 0.5 ns and falls 0.5 ns later, so that both latches have been transparent once. For a clock-high strike it rises once more. Edges take 50 ps, and the strike starts at td = 4.5 ns.
- At the last point before td, in every run, every listed node must be within 0.1 VDD of its rail and at the level that nodes.toml gives it for the held value, or the run stops. In the run with no strike no node may drift by more than 0.05 mV from td to the end.
- A storage node upsets when its latch holds the flipped value at the end of the run, 2 ns after td. The struck node and the other node of its latch must both end within 0.1 VDD of a rail and agree, and Q must end flipped exactly when the latch did, or the run stops as undecided. The latch is judged, because a glitch on Q that dies away is no upset of a storage node, and Q is checked with it because a flipped latch that Q does not follow would be a fault of the run.
- The output Q upsets when it leaves its rail by more than 0.5 VDD after td, as the output of a voter does.
- Q drives one sg13g2_inv_1, as Y of the voters does. D and CLK are ideal sources.

### Checks in the flop runs

- Over all 132 strikes the least movement toward the opposite rail in the first 20 ps was 156.22 mV (ixdff_1 m with Q=0, clock high at 6.25 fC).
- At 0.1953 fC every node in every state was struck once with each sense. The correct sources moved the node by 2.26 mV at least (ixdff_1 mb with Q=0, clock high), and the reversed ones -0.021 mV at most (ixdff_1 mb with Q=0, clock high, where a negative figure is a movement away). Every reversed source ended in the sense error.
- The numpy integral of the source current was within 0.004% of the charge asked for (ixdff_1 Q with Q=1, clock high at 50.00 fC).
- The largest drift of any node after td in the runs with no strike was 0.018 mV.

### Flop runs

| cell | command | commit | date | ngspice runs | wall time | netlist | netlist sha256 |
|---|---|---|---|---:|---:|---|---|
| ixdff_1 | `python -m ixlib.study --no-report --jobs 4 ixmaj3_1 ixstmaj3_1 ixdff_1` | 9f77c2e | 2026-12-20 13:22 UTC | 161 | 146 s | build/extracted/ixdff_1.spice (extracted) | 756cf9d4e948 |

## ixdff_1 beside sg13g2_dfrbp_1

ixdff_1 and the kit's sg13g2_dfrbp_1 were extracted by `signoff extract` and run through the energy bench and the study's leakage runs at typ_1p20V_25C. Clock-to-Q and leakage are read from the Liberty files that the characteriser wrote for both cells from the same netlists. Every ratio is ixdff_1 over sg13g2_dfrbp_1.

### Energy per clock cycle

| clock, D | ixdff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | ratio |
|---|---:|---:|---:|
| 100 MHz, D steady | 15.71 | 22.15 | 0.71 |
| 100 MHz, D toggling | 33.64 | 56.12 | 0.60 |
| 32.768 kHz, D steady | 21.56 | 36.25 | 0.59 |
| 32.768 kHz, D toggling | 39.22 | 71.83 | 0.55 |

Run: `python -m ixlib.study.energy`, commit 545bad2, 2026-12-20 13:25 UTC. Each device has its own supply, CLK and D come through two sg13g2_inv_1 each, and Q drives one sg13g2_inv_1. The energy is taken over 16 cycles after two clock edges that set the state, and divided by 16. With D steady, D is low, so Q stays 0. The 32.768 kHz rows take the bench's energy less its leakage over the 10 ns period, and add the Liberty leakage over the 30.5 us period: the Q = 0 state with D steady and the mean of both states with D toggling.

### Leakage

| stored state | ixdff_1 (pW) | sg13g2_dfrbp_1 (pW) | ratio |
|---|---:|---:|---:|
| Q = 0, CLK low, D = 0 | 191.5 | 462.2 | 0.41 |
| Q = 1, CLK low, D = 1 | 174.7 | 567.9 | 0.31 |

Liberty states: ixdff_1 `!CLK&!D&!Q` and `!CLK&D&Q`; sg13g2_dfrbp_1 `!CLK&!D&RESET_B&!Q&Q_N` and `!CLK&D&RESET_B&Q&!Q_N`. Runs: ixdff_1 from lib/ixlib_typ_1p20V_25C.lib (written by `python -m ixlib.liberty`), commit a31b9f6, 2026-12-20; sg13g2_dfrbp_1 from build/study/lib/kit_typ_1p20V_25C.lib (written by `python -m ixlib.liberty`), not committed, 2026-12-20 13:24 UTC.

### Clock-to-Q

| Q edge | ixdff_1 (ps) | sg13g2_dfrbp_1 (ps) | ratio |
|---|---:|---:|---:|
| rising | 646.6 | 439.5 | 1.47 |
| falling | 643.0 | 404.3 | 1.59 |

Liberty tables at a CLK slew of 0.3294 ns and a load of 64.8 fF, the central point of the 5 x 5 grid, from the same Liberty files as the leakage. signoff's arcs check simulates ixdff_1's tables again.

### Area

| | ixdff_1 | sg13g2_dfrbp_1 | ratio |
|---|---:|---:|---:|
| LEF size (um) | 9.6 x 3.78 | 13.92 x 3.78 | |
| area (um2) | 36.29 | 52.62 | 0.69 |

Runs: lef/ixlib.lef (written by `python -m ixlib.layout.lef`), commit a31b9f6, 2026-12-20; /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, as the kit installs it.

### Checks

- The trapezoid integral of the raw supply current agreed with ngspice's integral within 0.121% in every case (largest in kit_steady), against the 1% that the energy_check row allows. In every case Q took D at each of the 16 rising edges.
- The study's own leakage runs (state set by one clock edge, then CLK low for 1 ms, every listed node within 0.1 VDD of its level) agreed with the Liberty leakage within 0.000% (largest for ixdff_1 with Q = 1); 1% is allowed.
- The LEF size of ixdff_1 equals the LVS area figure (36.2880 um2) of the last sign-off run (build/signoff/ixlib/report.json, not committed, 2026-12-20 13:18 UTC). The kit's LEF size of sg13g2_dfrbp_1 equals the area 52.6176 um2 in the kit's own Liberty (/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, as the kit installs it), because signoff runs LVS on our cells only.
