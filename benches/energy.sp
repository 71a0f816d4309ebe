Energy per clock cycle of ixdff_1 and sg13g2_dfrbp_1
.lib cornerMOSlv.lib mos_tt
* No .temp line. signoff sets each corner's temperature and fails a run that ends up at
* another, so a run outside signoff must add .temp 25 or it runs at 27 C.
.param vdd=1.2
.param period=10n
.param edge=100p
.param window_from='2.25*period'
.param window_to='18.25*period'
.param rfilter=2
.param cfilter=100p

* STIMULUS
* The clock rises at every whole period from 1 period on. D of the toggling cases changes a
* quarter period before each rising edge, so each rising edge flips Q. The steady cases hold D
* low, so Q stays low.
* The flops have no reset. The edges at 1 and 2 periods write a known D into master and slave
* before anything is measured, so whatever the operating point left there is gone. The window
* opens at 2.25 periods, a quarter period after the second edge, when every node has settled and
* Q is 0 in every case. It closes 16 periods later and so holds 16 rising and 16 falling clock
* edges, and 16 D edges in the toggling cases.
vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
vtoggle toggle 0 pulse(0 {vdd} {0.75*period} {edge} {edge} {period-edge} {2*period})

* DEVICES
* Each device has its own supply, an ideal source behind 2 ohm and 100 pF. CLK and D come
* through two sg13g2_inv_1 on the common supply, and Q drives one sg13g2_inv_1 whose output is
* open. RESET_B of the kit flop is tied to its supply and Q_N is left open.
* The filter spreads each edge's supply current over a few hundred ps. Without it the current
* spikes were a few time steps wide, ngspice's integral (Simpson's rules wherever the steps are
* equal) and the trapezoid rule differed by up to 1.6%, and the energy moved by up to 1.4%
* between 5, 10 and 20 ps steps. The filter loses a few 1e-18 J an edge in the resistor, the
* device sees at most 0.2 mV less than VDD, and the capacitor is back at VDD within 2.5 ns of
* every edge, so it adds nothing to the energy of whole cycles.
* The same deck without the filter (1 uohm and 1 aF) in 1 ps steps read 0.16% (ixdff_1, D steady),
* 0.12% (toggling), 0.34% and 0.07% (sg13g2_dfrbp_1) more or less than with it in 20 ps steps, at
* typ_1p20V_25C on the netlists of signoff extract. Runs: ngspice -b on copies of this deck with
* .temp 25, reltol=1e-4 and the filter and step changed, at commit 2923174 on 2026-12-20.
vix_steady vdd_ix_steady 0 {vdd}
rix_steady vdd_ix_steady vdut_ix_steady {rfilter}
cix_steady vdut_ix_steady 0 {cfilter}
xclk1_ix_steady clkb_ix_steady clock vdd 0 sg13g2_inv_1
xclk2_ix_steady clk_ix_steady clkb_ix_steady vdd 0 sg13g2_inv_1
xd1_ix_steady db_ix_steady 0 vdd 0 sg13g2_inv_1
xd2_ix_steady d_ix_steady db_ix_steady vdd 0 sg13g2_inv_1
xdut_ix_steady clk_ix_steady d_ix_steady q_ix_steady vdut_ix_steady 0 ixdff_1
xload_ix_steady y_ix_steady q_ix_steady vdd 0 sg13g2_inv_1

vix_toggle vdd_ix_toggle 0 {vdd}
rix_toggle vdd_ix_toggle vdut_ix_toggle {rfilter}
cix_toggle vdut_ix_toggle 0 {cfilter}
xclk1_ix_toggle clkb_ix_toggle clock vdd 0 sg13g2_inv_1
xclk2_ix_toggle clk_ix_toggle clkb_ix_toggle vdd 0 sg13g2_inv_1
xd1_ix_toggle db_ix_toggle toggle vdd 0 sg13g2_inv_1
xd2_ix_toggle d_ix_toggle db_ix_toggle vdd 0 sg13g2_inv_1
xdut_ix_toggle clk_ix_toggle d_ix_toggle q_ix_toggle vdut_ix_toggle 0 ixdff_1
xload_ix_toggle y_ix_toggle q_ix_toggle vdd 0 sg13g2_inv_1

vkit_steady vdd_kit_steady 0 {vdd}
rkit_steady vdd_kit_steady vdut_kit_steady {rfilter}
ckit_steady vdut_kit_steady 0 {cfilter}
xclk1_kit_steady clkb_kit_steady clock vdd 0 sg13g2_inv_1
xclk2_kit_steady clk_kit_steady clkb_kit_steady vdd 0 sg13g2_inv_1
xd1_kit_steady db_kit_steady 0 vdd 0 sg13g2_inv_1
xd2_kit_steady d_kit_steady db_kit_steady vdd 0 sg13g2_inv_1
xdut_kit_steady q_kit_steady qn_kit_steady clk_kit_steady d_kit_steady vdut_kit_steady vdut_kit_steady 0
+ sg13g2_dfrbp_1
xload_kit_steady y_kit_steady q_kit_steady vdd 0 sg13g2_inv_1

vkit_toggle vdd_kit_toggle 0 {vdd}
rkit_toggle vdd_kit_toggle vdut_kit_toggle {rfilter}
ckit_toggle vdut_kit_toggle 0 {cfilter}
xclk1_kit_toggle clkb_kit_toggle clock vdd 0 sg13g2_inv_1
xclk2_kit_toggle clk_kit_toggle clkb_kit_toggle vdd 0 sg13g2_inv_1
xd1_kit_toggle db_kit_toggle toggle vdd 0 sg13g2_inv_1
xd2_kit_toggle d_kit_toggle db_kit_toggle vdd 0 sg13g2_inv_1
xdut_kit_toggle q_kit_toggle qn_kit_toggle clk_kit_toggle d_kit_toggle vdut_kit_toggle vdut_kit_toggle 0
+ sg13g2_dfrbp_1
xload_kit_toggle y_kit_toggle q_kit_toggle vdd 0 sg13g2_inv_1

* ENERGY
* Each power_ node carries the power that the device's supply delivers, in W. ngspice counts a
* source's current into its positive node, so a supply that delivers power has a negative
* current. Each measure integrates it over the 16 cycles of the window, in J.
* python -m ixlib.energy reads the supply voltages and currents from energy.raw, integrates the
* same product with the trapezoid rule, checks that Q takes D at every rising clock edge, and
* prints the energy per cycle, the mismatch of each pair of integrals and, as mismatch_pct, the
* largest of the four mismatches.
* Extracted, each cycle took 15.71 fJ (D steady) and 33.64 fJ (D toggling) in ixdff_1, and
* 22.15 and 56.12 fJ in sg13g2_dfrbp_1, at typ_1p20V_25C. At slow_1p08V_125C the figures were
* 12.65, 27.17, 17.74 and 45.06 fJ. The largest mismatch was 0.12% at typ and 0.02% at slow.
* Run: signoff run signoff/ixlib.toml --only spec at commit 57e31ad on 2026-12-20.
* Hand figure for ixdff_1 with D steady: only clkn and clkp switch on the device's supply, into
* 2.25 um and 1.50 um of gate. The kit's sg13g2_inv_1 has 2.87 fF on 1.86 um of gate in its
* typical Liberty, 1.54 fF/um, so the gates hold 5.8 fF. The extracted netlist puts 5.6 fF of
* wiring on the two nodes, counting the clkn-clkp coupling twice because they move apart. C*VDD^2
* of 11.4 fF is 16.5 fJ a cycle against the 15.71 fJ simulated. On the schematic, without wiring
* and drain capacitance, the hand figure is 8.3 fJ and the simulation read 10.44 fJ (signoff sim
* signoff/ixlib.toml energy --schematic at commit 4ab4a87).
bpower_ix_steady power_ix_steady 0 v='-v(vdd_ix_steady)*i(vix_steady)'
bpower_ix_toggle power_ix_toggle 0 v='-v(vdd_ix_toggle)*i(vix_toggle)'
bpower_kit_steady power_kit_steady 0 v='-v(vdd_kit_steady)*i(vkit_steady)'
bpower_kit_toggle power_kit_toggle 0 v='-v(vdd_kit_toggle)*i(vkit_toggle)'
.meas tran energy_ix_steady integ v(power_ix_steady) from={window_from} to={window_to}
.meas tran energy_ix_toggle integ v(power_ix_toggle) from={window_from} to={window_to}
.meas tran energy_kit_steady integ v(power_kit_steady) from={window_from} to={window_to}
.meas tran energy_kit_toggle integ v(power_kit_toggle) from={window_from} to={window_to}
.tran 20p {18.5*period} 0 20p

* The block runs ahead of the batch analysis, and quit ends the deck after its run. Without
* quit, ngspice -b ran the .tran card a second time with the same figures.
.control
save v(power_ix_steady) v(power_ix_toggle) v(power_kit_steady) v(power_kit_toggle)
+ v(vdd_ix_steady) i(vix_steady) v(q_ix_steady) v(clk_ix_steady) v(d_ix_steady)
+ v(vdd_ix_toggle) i(vix_toggle) v(q_ix_toggle) v(clk_ix_toggle) v(d_ix_toggle)
+ v(vdd_kit_steady) i(vkit_steady) v(q_kit_steady) v(clk_kit_steady) v(d_kit_steady)
+ v(vdd_kit_toggle) i(vkit_toggle) v(q_kit_toggle) v(clk_kit_toggle) v(d_kit_toggle)
run
write energy.raw
quit
.endc
.end
