* csa: folded cascode charge amplifier with a mirrored pmos reset

.subckt csa vdd vss in out ib

* pmos bias, degenerated units of 1 uA
xbias_resistor vdd bias_source vss sky130_fd_pr__res_high_po w=0.35 l=215   $ 0.2 V at 1 uA, same drop in every unit
xbias_diode ib ib bias_source vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ wide, keeps ib above 0.3 V at ss_cold
xbias_filter_resistor ib load_gate vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 MOhm, filter corner near 11 kHz
xbias_filter_cap vdd load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ about 7 pF gate capacitor

* sink gate and cascode gate replica
xreplica_resistor vdd replica_source vss sky130_fd_pr__res_high_po w=0.35 l=215   $ unit degeneration
xreplica replica_out load_gate replica_source vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 1 uA unit
xshift_resistor replica_out sink_diode_gate vss sky130_fd_pr__res_high_po w=0.35 l=250   $ 0.23 V, room for the sink under the cascode
xsink_diode sink_diode_gate sink_diode_gate sink_diode_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one sink unit
xsink_diode_resistor sink_diode_source vss vss sky130_fd_pr__res_high_po w=0.35 l=269   $ 250 kOhm, 23 times the sink resistor
xsink_filter_resistor sink_diode_gate sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=5380   $ about 5 MOhm, filters the sink gate
xsink_filter_cap vss sink_gate vss vss sky130_fd_pr__nfet_01v8 w=180 l=20 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88   $ about 30 pF, the sink gate sets the fold current
xcascode_filter_resistor replica_out cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 MOhm, filters the cascode gate
xcascode_filter_cap vss cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ about 7 pF gate capacitor

* pmos cascode gate
xpcascode_sink pcascode_gate sink_gate pcascode_sink_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half a sink unit, 0.5 uA
xpcascode_sink_resistor pcascode_sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=538   $ twice the unit resistor
xpcascode_resistor vdd pcascode_top vss sky130_fd_pr__res_high_po w=0.35 l=750   $ 0.35 V, load drop plus its saturation
xpcascode_diode pcascode_gate pcascode_gate pcascode_top vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ cascode density at 0.5 uA
xpcascode_cap pcascode_gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* input and folding branch
xinput fold in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2   $ 22 uA near weak inversion
xfold_sink fold sink_gate fold_sink_source vss sky130_fd_pr__nfet_01v8 w=46 l=1 nf=4 ad=13.34 as=13.34 pd=94.32 ps=94.32   $ 23 sink units, wide for a low saturation voltage
xfold_sink_resistor fold_sink_source vss vss sky130_fd_pr__res_high_po w=5.73 l=192   $ 10.9 kOhm, 0.25 V, sets most of the sink noise
xfold_cascode out cascode_gate fold vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA at the sink unit density
xload_resistor vdd load_source vss sky130_fd_pr__res_high_po w=0.35 l=108   $ two units of degeneration, cuts the load noise
xload load_drain load_gate load_source vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   $ two units, 2 uA
xload_cascode out pcascode_gate load_drain vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16   $ twice the gate diode density at 2 uA

* feedback
xfeedback_cap in out sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ about 167 fF, the one absolute gain element

* reset, a res_high_po resistor under a pmos that senses out, and a ten to one nmos divider sinking from in
xreset_resistor vdd reset_top vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ 2 MOhm, about 0.4 of the reset's resistance at 10 nA
xreset_sense reset_gate out reset_top vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ wide, so its lower vsg returns the resistor's drop and out stays inside the cascode window at ss_cold
xreset_out in reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ one unit carries the leakage

* reset mirror diode, ten single-finger units
* The ratio is made of repeated units, not one device of ten fingers, because the model bin of a
* multi-finger device follows the simulator's compatibility mode and moved the operating point.
xreset_diode1 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode2 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode3 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode4 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode5 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode6 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode7 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode8 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode9 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode10 reset_gate reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up, lifts in while the fold node sits at the supply
xstartup vdd fold in vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ off in operation, its gate sits below in

* floor current, sixteen l=8 units in series, 0.1 nA at tt and 0.9 nA at ss_cold
* It keeps the reset alive with no detector leakage.
xfloor1 in ib floor1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor2 floor1 ib floor2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor3 floor2 ib floor3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor4 floor3 ib floor4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor5 floor4 ib floor5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor6 floor5 ib floor6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor7 floor6 ib floor7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor8 floor7 ib floor8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor9 floor8 ib floor9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor10 floor9 ib floor10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor11 floor10 ib floor11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor12 floor11 ib floor12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor13 floor12 ib floor13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor14 floor13 ib floor14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor15 floor14 ib floor15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor16 floor15 ib pcascode_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cw_in in vss 30f
cw_out out vss 20f

.ends csa
