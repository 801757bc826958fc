* hold_buffer: class-AB unity-gain buffer for the hold pin

.subckt hold_buffer vdd vss in out ib

* bias
xbias_top ib_top ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ source unit, l=8 for offset
xbias_diode ib ib ib_top vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode diode terminating the 0.5 uA bias
xbias_copy nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 0.12 uA for the nmos bias, l=20 bins fail the ss model check
xbias_sink nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ weak inversion reference for the tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48   $ 6x the sink, about 0.75 uA, below the 1 uA of the sources at every corner

* folded-cascode ota
xpair_sense fold_sense sense tail vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ one um wider than its twin, so the pin sits about 1.5 mV under hold_int against the peak loop's overshoot
xpair_in fold_in in tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 24 um2 for offset, larger still loads hold_int and slows the peak_core loop
* folded sources, two units of the bias top a side
xsource_sense1 fold_sense ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_sense2 fold_sense ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_in1 fold_in ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_in2 fold_in ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes, two copies of the bias diode a side
xcascode_sense1 mirror ib fold_sense vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_sense2 mirror ib fold_sense vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_in1 gate ib fold_in vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_in2 gate ib fold_in vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide-swing mirror, two l=4 units a side for offset
xmirror_cascode_sense1 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_cascode_sense2 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_cascode_out1 gate ncas out_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_cascode_out2 gate ncas out_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_diode1 mirror_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_diode2 mirror_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out1 out_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out2 out_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_bias ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 0.12 uA
xcascode_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, so it sits one saturation voltage above the mirror
xc_gate gate vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 510 fF sets the loop crossover
cw_gate gate vss 3f

* output stage
* The pull-down gate follows the push gate through xc_pull, so a rising push gate turns the
* pull-down hard on. Between edges xr_pull returns it to the replica diode, which sets the
* quiescent current at every corner.
xpush1 sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ three units source 20 uA with the gate near 0.3 V at ss_cold
xpush2 sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpush3 sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull1 sense pull_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ two units, ten times the replica diode
xpull2 sense pull_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpull_source pull_bias ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 0.12 uA
xpull_diode pull_bias pull_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ replica of the pull-down, about 1.7 uA quiescent at tt
xr_pull pull_gate pull_bias vss sky130_fd_pr__res_high_po w=0.35 l=1000   $ about 0.9 MOhm, 2 us with xc_pull
xc_pull gate pull_gate sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF, large against the pull-down gate

* Feedback is taken ahead of the isolation resistor, so the resistor and the 10 pF pin load give
* the loop its zero and carry no current once the pin has settled.
xr_isolation sense out vss sky130_fd_pr__res_high_po w=0.35 l=14   $ 13 kOhm sets the loop zero, and 0.13 us with the pin load
cw_out out vss 5f

.ends hold_buffer
