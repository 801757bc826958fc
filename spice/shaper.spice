* shaper: pole-zero charge transfer, charge integrator, rc pole, gain stage with its own pole
* Every stage up to the gain stage rests a fixed drop below vdd and follows it, and the gain stage
* cancels the supply so that out rests on the baseline level.
* The resistors on those stages are drawn over an n-well on vdd, so that their capacitance to the
* body returns to vdd like the nodes they carry.

.subckt shaper vdd vss in out corr ib reset

* bias
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA reference unit
xbias_mirror sink_diode ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA into the nmos diode
xsink_diode sink_diode sink_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit for every sink
xsink_filter_resistor sink_diode sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 MOhm, filter corner near 20 kHz
xsink_filter_cap vss sink_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ about 3.5 pF gate capacitor

* integrator reference and gain return, fixed drops below vdd
* The level diode and the follower sit in p-wells over deep n-well with their bodies on their
* sources, so that the follower's gate-source drop tracks the diode's and return tracks reference.
xdrop_resistor vdd drop_top vdd sky130_fd_pr__res_high_po w=0.35 l=300   $ 0.16 V at 0.5 uA
xlevel_diode drop_top drop_top drop drop sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ weak inversion, the whole drop is 0.58 to 0.74 V over the corners, room for a 16 fC swing
xdrop_sink drop sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one sink unit
xreference_resistor drop reference vdd sky130_fd_pr__res_high_po w=0.35 l=3000   $ 3 MOhm, filter corner of a few kHz
xreference_cap reference vdd reference reference sky130_fd_pr__pfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ accumulation capacitor to vdd, the reference follows vdd above the corner
xfollower_resistor drop_top follower_gate vdd sky130_fd_pr__res_high_po w=0.35 l=3000   $ 3 MOhm, the return sees a gain of 4.5
xfollower_cap follower_gate vdd follower_gate follower_gate sky130_fd_pr__pfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xfollower vdd follower_gate return return sky130_fd_pr__nfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58   $ five times the diode's density, return 63 to 92 mV under reference keeps corr in range
xfollower_sink return sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA, so the return's signal current leaves the 16 fC gain within 1.1% of the 1 fC gain

* pole-zero capacitor, two units equal to cf
xzero_cap1 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap2 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* pole-zero output, two units on the csa's reset gate, twice its reset current
xzero_out1 summing reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out2 summing reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* charge integrator, nmos pair with the summing node on the diode side
* The pair sits in a p-well over deep n-well with its body on the tail, so that no gate-body
* capacitance returns the summing node to vss.
xintegrator_tail integrator_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48   $ six units, 3 uA for the pair's white noise
xintegrator_input integrator_mirror summing integrator_tail integrator_tail sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 40 um2, its gate below the two pole-zero units at the summing node
xintegrator_reference integrator_drain reference integrator_tail integrator_tail sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xintegrator_mirror_diode integrator_mirror integrator_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low threshold, the pair drains stay above the tail with the inputs 0.7 V below vdd at ss_cold
xintegrator_mirror integrator_drain integrator_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintegrator_pullup integrator integrator_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ pulls v1 up hard
xintegrator_sink integrator sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA, the pole divider draws about 1.1 uA more at tt for the falling edge
xintegrator_miller integrator miller_zero sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7   $ miller, 1.5 pF, a slow integrator leaves less charge on the detector
xintegrator_miller_resistor miller_zero integrator_drain vdd sky130_fd_pr__res_high_po w=0.35 l=110   $ 100 kOhm, puts the miller zero in the left half plane
xintegrator_cap integrator summing sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71   $ 69 fF, charge gain 2 cf / c1, centres the gain
xintegrator_resistor integrator summing vdd sky130_fd_pr__res_high_po w=0.35 l=6652   $ 6.1 MOhm, 0.38 us with c1, its body capacitance is large against c1 and must follow vdd

* passive pole, a divider of like units to vss, 0.818 of the integrator and of vdd
* The capacitor is split 9:2 between vdd and vss like the resistors, so the ratio holds at every
* frequency. The parallel resistance (about 150 kOhm) and the 2.5 pF keep the pole at 0.38 us.
xpole_top1 integrator pole_a vdd sky130_fd_pr__res_high_po w=0.35 l=100   $ two units of about 92 kOhm
xpole_top2 pole_a pole vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom1 pole pole_b1 vdd sky130_fd_pr__res_high_po w=0.35 l=100   $ nine units
xpole_bottom2 pole_b1 pole_b2 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom3 pole_b2 pole_b3 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom4 pole_b3 pole_b4 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom5 pole_b4 pole_b5 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom6 pole_b5 pole_b6 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom7 pole_b6 pole_b7 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom8 pole_b7 pole_b8 vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_bottom9 pole_b8 vss vdd sky130_fd_pr__res_high_po w=0.35 l=100
xpole_cap_top1 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5   $ 0.23 pF units, nine to vdd
xpole_cap_top2 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top3 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top4 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top5 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top6 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top7 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top8 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_top9 pole vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_bottom1 pole vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xpole_cap_bottom2 pole vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* non-inverting gain stage, gain 5.5, feedback capacitor gives the last pole
* The feedback resistor is nine units and the return two, so the stage's supply term is
* 5.5 x 0.818 - 4.5 = 0. The pair sits in a p-well over deep n-well with its body on the tail.
xgain_tail gain_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA
xgain_feedback gain_mirror feedback gain_tail gain_tail sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ feedback side on the diode
xgain_input gain_drain pole gain_tail gain_tail sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xgain_mirror_diode gain_mirror gain_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ 0.5 uA, low threshold for an input near 0.75 V at ss_cold
xgain_mirror gain_drain gain_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xgain_pullup out gain_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9   $ 3 uA with its gate near the mirror level
xgain_miller out gain_drain sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ miller, 0.3 pF
xgain_resistor1 out gain_r1 vdd sky130_fd_pr__res_high_po w=0.35 l=359   $ 3 MOhm in nine units
xgain_resistor2 gain_r1 gain_r2 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor3 gain_r2 gain_r3 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor4 gain_r3 gain_r4 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor5 gain_r4 gain_r5 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor6 gain_r5 gain_r6 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor7 gain_r6 gain_r7 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor8 gain_r7 gain_r8 vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_resistor9 gain_r8 feedback vdd sky130_fd_pr__res_high_po w=0.35 l=359
xgain_cap out feedback sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6   $ 0.12 pF, 0.38 us with r3
xreturn1 return return_mid vdd sky130_fd_pr__res_high_po w=0.35 l=352   $ two units of about 330 kOhm, shortened for the follower's 1 / gm at 1 uA
xreturn2 return_mid feedback vdd sky130_fd_pr__res_high_po w=0.35 l=352

* falling edge sink, three two-unit devices, 3 uA
* Three devices of two fingers are used rather than one of six, because a six-finger device
* binned by its total width (no hsa mode) fails the kit's model check.
xfall_sink1 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xfall_sink2 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xfall_sink3 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* baseline correction
xcorrection feedback corr correction_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ degenerated, gain r3 / rc, carries about 80 nA
xcorrection_resistor correction_source vss vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 MOhm, about unity dc gain from corr

* wiring
cw_in in vss 20f
cw_out out vss 20f

.ends shaper
