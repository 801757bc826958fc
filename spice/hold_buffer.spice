* hold_buffer: class-AB unity-gain buffer for the hold pin

.subckt hold_buffer vdd vss in out ib

* bias
* source unit, three l=15 in series for offset; w=11.25 holds W/L at 0.25, so ib stays near 0.25 V at ss_cold
xbias_source_top bias_source_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xbias_source_middle bias_source_low ib bias_source_high vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xbias_source_bottom ib_top ib bias_source_low vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xbias_diode ib ib ib_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode diode terminating the 0.5 uA bias
* tail reference, one source unit so that the tail follows the sources at every corner
xbias_copy_top copy_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xbias_copy_middle copy_low ib copy_high vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xbias_copy_bottom nbias ib copy_low vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
* The tail and its sink are short wide fingers over long narrow ones. The tail node sits only
* 0.09 V above vss at ss_cold with the pin idle, where a single l=2 tail carries 15% less than
* at 1.35 V. The stack holds that to 7%, so the tail can run close to the sources.
xbias_sink_top nbias nbias sink_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xbias_sink_bottom sink_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xtail_top tail nbias tail_mid vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06   $ seven fingers against four, 0.83 to 0.89 of the sources
xtail_bottom tail_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06

* folded-cascode ota
xpair_sense fold_sense sense tail vss sky130_fd_pr__nfet_01v8 w=29.1 l=1 ad=8.439 as=8.439 pd=58.78 ps=58.78   $ 4% wider than its twin, so the pin sits about 1.5 mV under hold_int against the peak loop's overshoot
xpair_in fold_in in tail vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ 28 um2 for offset, each further um2 on hold_int costs about 0.25 deg of stability_peak
* folded sources, two three-unit stacks a side
xsource_sense1_top source_sense_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_sense1_middle source_sense_low ib source_sense_high vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_sense1_bottom fold_sense ib source_sense_low vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_sense2_top source_sense_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_sense2_middle source_sense_low ib source_sense_high vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_sense2_bottom fold_sense ib source_sense_low vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_in1_top source_in_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_in1_middle source_in_low ib source_in_high vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_in1_bottom fold_in ib source_in_low vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_in2_top source_in_high ib vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_in2_middle source_in_low ib source_in_high vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xsource_in2_bottom fold_in ib source_in_low vdd sky130_fd_pr__pfet_01v8 w=11.25 l=15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
* cascodes, two copies of the bias diode a side
xcascode_sense1 mirror ib fold_sense vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ short, so little gate area hangs on the fold nodes
xcascode_sense2 mirror ib fold_sense vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_in1 gate ib fold_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_in2 gate ib fold_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide-swing mirror, two l=30 stacks a side
* The stacks put the mirror pole well below the loop crossover, so at crossover the loop runs on
* the in side of the pair alone and the mirror only sets the balance. Longer or wider stacks
* leave a slow tail in the read of large hits, shorter ones take the margin at ff_hot.
xmirror_cascode_sense1 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, to keep the mirror and gate nodes light
xmirror_cascode_sense2 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_cascode_out1 gate ncas out_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_cascode_out2 gate ncas out_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_diode1_top mirror_low mirror mirror_diode_mid vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_diode1_bottom mirror_diode_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_diode2_top mirror_low mirror mirror_diode_mid vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_diode2_bottom mirror_diode_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_out1_top out_low mirror mirror_out_mid vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_out1_bottom mirror_out_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_out2_top out_low mirror mirror_out_mid vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmirror_out2_bottom mirror_out_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcascode_bias ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 0.12 uA
xcascode_diode_top ncas ncas cascode_diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two l=15 units, so mirror_low stays above 0.2 V; l=20 bins fail the ss model check
xcascode_diode_bottom cascode_diode ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_gate gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 206 fF sets the loop crossover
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
xr_isolation sense out vss sky130_fd_pr__res_high_po w=0.35 l=12   $ 12.9 kOhm at tt sets the loop zero, and 0.13 us with the pin load
cw_out out vss 5f

.ends hold_buffer
