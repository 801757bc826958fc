* pulse_timer: rises when disc has stayed high longer than a lone hit keeps it

.subckt pulse_timer vdd vss disc long_pulse

* The ramp is the res_high_po and cap_mim_m3_1 of the shaper's time constants, so its delay
* follows the shaper's pulse width over the corners. The sense inverter trips at 0.42 to 0.45 vdd,
* which makes the delay independent of the supply.
xramp_resistor disc ramp vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 MOhm, about 3.9 us to the trip at tt
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF
xdischarge ramp disc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ empties the ramp within 10 ns once disc falls
xdisc_inverter disc vss vss vdd vdd disc_n sky130_fd_sc_hd__inv_1

* sense
xsense ramp vss vss vdd vdd ramp_n sky130_fd_sc_hd__inv_1
xoutput ramp_n vss vss vdd vdd long_pulse sky130_fd_sc_hd__inv_1

.ends pulse_timer
