* csa: folded cascode charge amplifier with a mirrored pmos reset

.subckt csa vdd vss in out ib

* pmos bias, degenerated units of 1 uA
xrref vdd refs vss sky130_fd_pr__res_high_po w=0.35 l=215   $ 0.2 v at 1 uA, same drop in every unit
xpref ib ib refs vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ wide, keeps ib above 0.3 v at ss_cold
xrpb ib pbf vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 meg, filter corner near 11 khz
xcpb vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ about 7 pf gate capacitor

* sink gate and cascode gate replica
xrpr vdd prs vss sky130_fd_pr__res_high_po w=0.35 l=215   $ unit degeneration
xprep vcr pbf prs vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 1 uA unit
xrsh vcr ng vss sky130_fd_pr__res_high_po w=0.35 l=250   $ 0.23 v, room for the sink under the cascode
xnd ng ng nds vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one sink unit
xrnd nds vss vss sky130_fd_pr__res_high_po w=0.35 l=269   $ 250 kohm, 23 times the sink resistor
xrng ng ngf vss sky130_fd_pr__res_high_po w=0.35 l=5380   $ about 5 meg, filters the sink gate
xcng vss ngf vss vss sky130_fd_pr__nfet_01v8 w=180 l=20 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88   $ about 30 pf, the sink gate sets the fold current
xrvc vcr vcn vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 meg, filters the cascode gate
xcvc vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ about 7 pf gate capacitor

* pmos cascode gate
xnpc pcd ngf pcns vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half a sink unit, 0.5 uA
xrpcn pcns vss vss sky130_fd_pr__res_high_po w=0.35 l=538   $ twice the unit resistor
xrpc vdd pctop vss sky130_fd_pr__res_high_po w=0.35 l=750   $ 0.35 v, load drop plus its saturation
xpc pcd pcd pctop vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ cascode density at 0.5 uA
xcpc pcd vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pf

* input and folding branch
xin fold in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2   $ 22 uA near weak inversion
xsink fold ngf sks vss sky130_fd_pr__nfet_01v8 w=46 l=1 nf=4 ad=13.34 as=13.34 pd=94.32 ps=94.32   $ 23 sink units, wide for a low saturation voltage
xrsk sks vss vss sky130_fd_pr__res_high_po w=5.73 l=192   $ 10.9 kohm, 0.25 v, sets most of the sink noise
xcasn out vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA at the sink unit density
xrl vdd ls vss sky130_fd_pr__res_high_po w=0.35 l=108   $ two units of degeneration, cuts the load noise
xload pm pbf ls vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   $ two units, 2 uA
xcasp out pcd pm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16   $ twice the gate diode density at 2 uA

* feedback
xcf in out sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ about 167 ff, the one absolute gain element

* reset, pmos sensing out and a ten to one nmos mirror sinking from in
xrst gr out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ out sits one reset vsg below vdd, inside the cascode window at every corner
xrout in gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ one unit carries the leakage

* reset mirror diode, ten single-finger units
* The ratio is made of repeated units, not one device of ten fingers, because the model bin of a
* multi-finger device follows the simulator's compatibility mode and moved the operating point.
xreset_diode1 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode2 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode3 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode4 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode5 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode6 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode7 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode8 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode9 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_diode10 gr gr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up, lifts in while the fold node sits at the supply
xsu vdd fold in vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ off in operation, its gate sits below in

* floor current, keeps the reset alive with no leakage
xfl1 in ib fl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ stack of long units, 0.1 nA at tt and 0.9 nA at ss_cold
xfl2 fl1 ib fl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl3 fl2 ib fl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl4 fl3 ib fl4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl5 fl4 ib fl5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl6 fl5 ib fl6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl7 fl6 ib fl7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl8 fl7 ib fl8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl9 fl8 ib fl9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl10 fl9 ib fl10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl11 fl10 ib fl11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl12 fl11 ib fl12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl13 fl12 ib fl13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl14 fl13 ib fl14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl15 fl14 ib fl15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above
xfl16 fl15 ib pctop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the line above

* wiring
cw_in in vss 30f
cw_out out vss 20f

.ends csa
