* pulse_timer: rises when disc has stayed high longer than a lone hit keeps it

.subckt pulse_timer vdd vss disc long_pulse ib

* ramp
* The ramp and the divider are res_high_po and cap_mim_m3_1, as are the shaper's time constants,
* so the delay follows the shaper's pulse width over the corners and does not depend on the supply.
xramp_resistor disc ramp vss sky130_fd_pr__res_high_po w=0.35 l=2840   $ 2.6 MOhm, trips about 3.7 us after disc rises at tt
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF

* discharge, slow enough to ride over a gap in disc of a few tens of ns between two merged hits
xdisc_inverter disc vss vss vdd vdd disc_n sky130_fd_sc_hd__inv_1
xdischarge ramp disc_n discharge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdischarge_resistor discharge vss vss sky130_fd_pr__res_high_po w=0.35 l=81   $ 75 kOhm, 150 ns with the ramp capacitor

* threshold, five twelfths of the supply
xdivider_top vdd threshold vss sky130_fd_pr__res_high_po w=0.35 l=3500
xdivider_bottom threshold vss vss sky130_fd_pr__res_high_po w=0.35 l=2500
xthreshold_cap threshold vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ holds the threshold against the comparator's kick

* comparator, the discriminator's circuit
xcompare vdd vss ramp threshold long_pulse ib discriminator

.ends pulse_timer
