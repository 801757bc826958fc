* shaper_gmc: pole-zero charge transfer, charge integrator, two gm-c lossy integrators of nmos pairs into pmos current sources, gain stage

.subckt shaper_gmc vdd vss in out corr ib

* bias
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA reference unit
xbias_mirror sink_diode ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA into the nmos diode
xsink_diode sink_diode sink_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit for every sink
xsink_filter_resistor sink_diode sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 MOhm, filter corner near 20 kHz
xsink_filter_cap vss sink_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ about 3.5 pF gate capacitor

* filter bias
* The filter tails move with the signal and couple into their gates, so the filter has its own
* sink diode and the integrator's sinks stay on theirs.
xfilter_bias_mirror filter_sink_diode ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilter_sink_diode filter_sink_diode filter_sink_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfilter_sink_resistor filter_sink_diode filter_sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=21600   $ 20 MOhm
xfilter_sink_cap1 vss filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 40 pF in two, corner near 200 Hz
xfilter_sink_cap2 vss filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* pmos source bias, a degenerated diode fed by one sink unit
xsource_sink1 source_diode filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_sink2 source_diode filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_sink3 source_diode filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_sink4 source_diode filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_diode1 source_diode source_diode source_top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_degeneration1 vdd source_top1 vss sky130_fd_pr__res_high_po w=0.35 l=545   $ 500 kOhm, 0.25 V at 0.5 uA
xsource_diode2 source_diode source_diode source_top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_degeneration2 vdd source_top2 vss sky130_fd_pr__res_high_po w=0.35 l=545
xsource_diode3 source_diode source_diode source_top3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_degeneration3 vdd source_top3 vss sky130_fd_pr__res_high_po w=0.35 l=545
xsource_diode4 source_diode source_diode source_top4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_degeneration4 vdd source_top4 vss sky130_fd_pr__res_high_po w=0.35 l=545
xsource_filter_resistor source_diode source_gate vss sky130_fd_pr__res_high_po w=0.35 l=21600
xsource_filter_cap1 vdd source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xsource_filter_cap2 vdd source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* integrator and filter references
* The offset between them is a 0.5 uA unit through res_high_po, so that it tracks the unit
* degeneration over the resistor corners and each pair starts near the end of its range.
xreference_top vdd integrator_tap vss sky130_fd_pr__res_high_po w=0.35 l=2610
xreference_bottom integrator_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=1090
xoffset_source filter_tap ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffset_resistor filter_tap integrator_tap vss sky130_fd_pr__res_high_po w=0.35 l=270   $ 250 kOhm, 0.12 V
xreference_resistor integrator_tap reference vss sky130_fd_pr__res_high_po w=0.35 l=3000
xreference_cap vss reference vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 20 pF, ref noise sees the integrator noise gain
xfilter_reference_resistor filter_tap filter_reference vss sky130_fd_pr__res_high_po w=0.35 l=21600
xfilter_reference_cap vss filter_reference vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* pole-zero copy of the csa reset
xzero_sense zero_gate in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same device and level as the csa reset

* pole-zero capacitor, eight units equal to cf
xzero_cap1 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap2 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap3 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap4 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap5 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap6 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap7 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap8 in summing sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* pole-zero mirror diode, ten units as in the csa
xzero_diode1 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode2 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode3 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode4 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode5 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode6 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode7 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode8 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode9 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode10 zero_gate zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pole-zero output, eight units, eight times the reset current
xzero_out1 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out2 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out3 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out4 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out5 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out6 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out7 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out8 summing zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* charge integrator, nmos pair with the summing node on the diode side
xintegrator_tail integrator_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32   $ four units, 2 uA
xintegrator_input integrator_mirror summing integrator_tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   $ 80 um2 for low flicker noise
xintegrator_reference integrator_drain reference integrator_tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xintegrator_mirror_diode integrator_mirror integrator_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ long mirror, low gm against the pair
xintegrator_mirror integrator_drain integrator_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintegrator_pullup integrator integrator_drain vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ pulls v1 up hard
xintegrator_sink integrator sink_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74   $ three units, 1.5 uA
xintegrator_miller integrator integrator_drain sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ miller, 0.5 pF
xintegrator_cap integrator summing sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6   $ 0.28 pF, charge gain 8 cf / c1
xintegrator_resistor integrator summing vss sky130_fd_pr__res_high_po w=0.35 l=1640   $ 1.5 MOhm, 0.38 us with c1

* first lossy integrator, non-inverting, gain two

* first input unit, 2 uA tail, 150 kOhm each side
xfirst_a_tail1 first_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_a_tail2 first_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_a_tail3 first_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_a_tail4 first_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_a_signal vdd integrator first_a_signal_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfirst_a_signal_resistor first_a_signal_source first_a_tail vss sky130_fd_pr__res_high_po w=0.35 l=163
xfirst_a_output first filter_reference first_a_output_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfirst_a_output_resistor first_a_output_source first_a_tail vss sky130_fd_pr__res_high_po w=0.35 l=163

* second input unit
xfirst_b_tail1 first_b_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_b_tail2 first_b_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_b_tail3 first_b_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_b_tail4 first_b_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_b_signal vdd integrator first_b_signal_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfirst_b_signal_resistor first_b_signal_source first_b_tail vss sky130_fd_pr__res_high_po w=0.35 l=163
xfirst_b_output first filter_reference first_b_output_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfirst_b_output_resistor first_b_output_source first_b_tail vss sky130_fd_pr__res_high_po w=0.35 l=163

* first loss, degenerated diode
xfirst_loss first first first_loss_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfirst_loss_resistor first_loss_source vss vss sky130_fd_pr__res_high_po w=0.35 l=330   $ 300 kOhm, sets the pole with the capacitor
xfirst_cap first vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* first pmos sources, 7 units of 0.5 uA
xfirst_source1 first source_gate first_source_top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor1 vdd first_source_top1 vss sky130_fd_pr__res_high_po w=0.35 l=545
xfirst_source2 first source_gate first_source_top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor2 vdd first_source_top2 vss sky130_fd_pr__res_high_po w=0.35 l=545
xfirst_source3 first source_gate first_source_top3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor3 vdd first_source_top3 vss sky130_fd_pr__res_high_po w=0.35 l=545
xfirst_source4 first source_gate first_source_top4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor4 vdd first_source_top4 vss sky130_fd_pr__res_high_po w=0.35 l=545
xfirst_source5 first source_gate first_source_top5 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor5 vdd first_source_top5 vss sky130_fd_pr__res_high_po w=0.35 l=545
xfirst_source6 first source_gate first_source_top6 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor6 vdd first_source_top6 vss sky130_fd_pr__res_high_po w=0.35 l=545
xfirst_source7 first source_gate first_source_top7 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_source_resistor7 vdd first_source_top7 vss sky130_fd_pr__res_high_po w=0.35 l=545

* second reference, a replica of the first loss with an offset
xsecond_offset_source1 second_tap ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_offset_source2 second_tap ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_offset_resistor second_tap replica_drain vss sky130_fd_pr__res_high_po w=0.35 l=108
xreplica replica_drain replica_drain replica_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_resistor replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=330
xsecond_reference_resistor second_tap second_reference vss sky130_fd_pr__res_high_po w=0.35 l=21600
xsecond_reference_cap vss second_reference vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

* second lossy integrator, non-inverting, unity gain

* input unit
xsecond_a_tail1 second_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_a_tail2 second_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_a_tail3 second_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_a_tail4 second_a_tail filter_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_a_signal vdd first second_a_signal_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsecond_a_signal_resistor second_a_signal_source second_a_tail vss sky130_fd_pr__res_high_po w=0.35 l=163
xsecond_a_output second second_reference second_a_output_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsecond_a_output_resistor second_a_output_source second_a_tail vss sky130_fd_pr__res_high_po w=0.35 l=163

xsecond_loss second second second_loss_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsecond_loss_resistor second_loss_source vss vss sky130_fd_pr__res_high_po w=0.35 l=330
xsecond_cap second vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* second pmos sources, 3 units of 0.5 uA
xsecond_source1 second source_gate second_source_top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_source_resistor1 vdd second_source_top1 vss sky130_fd_pr__res_high_po w=0.35 l=545
xsecond_source2 second source_gate second_source_top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_source_resistor2 vdd second_source_top2 vss sky130_fd_pr__res_high_po w=0.35 l=545
xsecond_source3 second source_gate second_source_top3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_source_resistor3 vdd second_source_top3 vss sky130_fd_pr__res_high_po w=0.35 l=545

* non-inverting gain stage, feedback capacitor gives a fast third pole
xgain_tail gain_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA
xgain_feedback gain_mirror feedback gain_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ feedback side on the diode
xgain_input gain_drain second gain_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xgain_mirror_diode gain_mirror gain_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xgain_mirror gain_drain gain_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xgain_pullup out gain_drain vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
xgain_miller out gain_drain sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xgain_resistor out feedback vss sky130_fd_pr__res_high_po w=0.35 l=3230
xgain_cap out feedback sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xreturn_top vdd feedback vss sky130_fd_pr__res_high_po w=0.35 l=4440
xreturn_bottom feedback vss vss sky130_fd_pr__res_high_po w=0.35 l=4270

* falling edge sink, three two-unit devices, 3 uA
xfall_sink1 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xfall_sink2 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xfall_sink3 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* baseline correction
xcorrection feedback corr correction_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorrection_resistor correction_source vss vss sky130_fd_pr__res_high_po w=0.35 l=3230

* wiring
cw_in in vss 20f
cw_out out vss 20f

.ends shaper_gmc
