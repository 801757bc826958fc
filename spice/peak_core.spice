* peak_core: peak-tracking hold capacitor with switched bleed and reset to ref

.subckt peak_core vdd vss in hold ref bleed_en hold_reset ib

* bias
xbias_top ib_top ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ source unit, l=8 because the sources set most of the offset
xbias_diode ib ib ib_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode diode terminating the 0.5 uA bias
xbias_copy nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 0.12 uA for the nmos bias, l=20 bins fail the ss model check
xbias_sink nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ wide, so the bleed stack runs in weak inversion
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96   $ 12x the sink, about 1.4 uA, below the 2 uA of the sources at every corner

* folded-cascode ota
* The pmos threshold is near 1.1 V at ss_cold, so a mirror load would starve the nmos pair above
* about 1 V of input. The folded cascode keeps the pair drains within 0.25 V of vdd.
* input pair, two w=6 l=1 units a side
xpair_hold1 fold_hold hold tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_hold2 fold_hold hold tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_in1 fold_in in tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_in2 fold_in in tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* folded sources, four units of the bias top a side
* The tail and the sources are twice the bias current, so the pair's gm doubles against a mirror
* current that grows less, which cuts the mirror's share of the offset. The sources stay units of
* the bias top, because a wider device of the same length does not copy its current.
xsource_hold1 fold_hold ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_hold2 fold_hold ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_hold3 fold_hold ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_hold4 fold_hold ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_in1 fold_in ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_in2 fold_in ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_in3 fold_in ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_in4 fold_in ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes, two copies of the bias diode a side
xcascode_hold1 mirror ib fold_hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_hold2 mirror ib fold_hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_in1 gate ib fold_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_in2 gate ib fold_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide-swing mirror, two units a side; the w=4 cascodes keep 0.14 V across the l=3 units, whose
* length trades the mirror's offset against phase at the 3 uA point
xmirror_cascode_hold1 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_cascode_hold2 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_cascode_out1 gate ncas out_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_cascode_out2 gate ncas out_low vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_diode1 mirror_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_diode2 mirror_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out1 out_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out2 out_low mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_bias ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 0.12 uA
xcascode_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, so it sits one saturation voltage above the mirror
xc_gate gate vdd sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 150 fF sets the crossover at the 3 uA point, with about 50 fF of wiring beside it

* gate load
* A 0.1 uA pair pulls the gate toward the gate voltage of a replica that carries the bleed current.
* It lowers the gate resistance, so the bleed point crosses over below the gate pole, and it
* saturates once the charging current is large. Past the peak it returns the gate to the bleed
* level faster than the ota alone, which limits the overshoot of small hits.
xload_tail load_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98   $ 0.72 of the sink, about 0.1 uA, for the doubled ota current
xload_gate gate gate load_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ its offset is divided by the ota gain
xload_ref load_mid replica load_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ twin of the gate side
xload_diode load_mid load_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 3.4 um2 for offset
xload_mirror gate load_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of the charging device
xreplica_top replica nbias replica_mid vss sky130_fd_pr__nfet_01v8 w=0.7 l=15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ copy of the bleed stack
xreplica_bottom replica_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xc_replica replica vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ keeps the replica quiet

* one-way charging device
xr_degen vdd source vss sky130_fd_pr__res_high_po w=0.35 l=50   $ 50 kOhm holds the charging gm near 15 uS at 3 uA
xc_degen source vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 390 fF bypasses the degeneration above 9 MHz, phase lead at 3 uA
xcharge hold gate source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 3 uA with the gate above 0.25 V at ss_cold

* hold capacitor
* The 32 kOhm in series with the capacitor gives the loop its zero (2.5 MHz), so the charging gate
* carries only its 150 fF and swings fast enough not to overshoot at the peak. A larger resistor
* makes the capacitor lag the input by its time constant and holds large hits short.
xc_hold hold bottom sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF, droop and charge injection budget
xr_zero bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=33.5   $ 32 kOhm sets the loop zero

* bleed
* The bleed gate is switched rather than its source, because a minimum switch in series still
* passes about 150 pA when off. The clamp keeps the falling gate from pulling the stack middle
* below ground, where the top half would conduct again.
xbleed_top hold bleed_gate bleed_mid vss sky130_fd_pr__nfet_01v8 w=0.7 l=15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ bleed of about 0.7 nA at tt, two l=15 units for length
xbleed_bottom bleed_mid bleed_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ l=20 bins fail the ss model check
xbleed_pass bleed_gate bleed_en nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes the bias while bleed_en is high
xbleed_off bleed_gate bleed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ grounds the bleed gate otherwise
xbleed_clamp bleed_mid bleed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the stack middle at vss, the gate edge kicks it below ground
xbleed_inv_p bleed_n bleed_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbleed_inv_n bleed_n bleed_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset to ref
xreset hold hold_reset ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 6 kOhm at ss_cold
xreset_zero bottom hold_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ shorts the zero resistor during reset
xinv_p reset_n hold_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n reset_n hold_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The charging gate is pulled to vdd during reset because the loop would otherwise fight the switch
* whenever in sits above ref.
xgate_off gate reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, the ota sinks at most 1.4 uA

.ends peak_core
