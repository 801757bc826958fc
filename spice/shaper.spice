* shaper: pole-zero charge transfer, charge integrator, rc pole, gain stage with its own pole

.subckt shaper vdd vss in out corr ib

* bias
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA reference unit
xbias_mirror sink_diode ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA into the nmos diode
xsink_diode sink_diode sink_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit for every sink
xsink_filter_resistor sink_diode sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 MOhm, filter corner near 20 kHz
xsink_filter_cap vss sink_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ about 3.5 pF gate capacitor

* half supply reference
xhalf_top vdd half_supply vss sky130_fd_pr__res_high_po w=0.35 l=3000   $ about 3 MOhm each half
xhalf_bottom half_supply vss vss sky130_fd_pr__res_high_po w=0.35 l=3000
xreference_resistor half_supply reference vss sky130_fd_pr__res_high_po w=0.35 l=3000   $ filter for the integrator reference
xreference_cap vss reference vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 20 pF, ref noise sees the integrator noise gain

* pole-zero copy of the csa reset
xzero_resistor vdd zero_top vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ same resistor and device as the csa reset
xzero_sense zero_gate in zero_top vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

* passive pole
xpole_resistor integrator pole vss sky130_fd_pr__res_high_po w=0.35 l=165   $ 150 kOhm
xpole_cap pole vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.5 pF

* non-inverting gain stage, feedback capacitor gives the last pole
xgain_tail gain_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA
xgain_feedback gain_mirror feedback gain_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ feedback side on the diode
xgain_input gain_drain pole gain_tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xgain_mirror_diode gain_mirror gain_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ 0.5 uA, wide and short so that cm stays 0.49 V above vss at ss_cold
xgain_mirror gain_drain gain_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xgain_pullup out gain_drain vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9   $ 3 uA with its gate near the mirror level
xgain_miller out gain_drain sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ miller, 0.3 pF
xgain_resistor out feedback vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 MOhm
xgain_cap out feedback sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6   $ 0.12 pF, 0.38 us with r3
xreturn_top vdd feedback vss sky130_fd_pr__res_high_po w=0.35 l=1806   $ gain return split between the rails, 990 kOhm at 0.59 vdd
xreturn_bottom feedback vss vss sky130_fd_pr__res_high_po w=0.35 l=2600   $ lower half of the gain return divider

* falling edge sink, three two-unit devices, 3 uA
* Three devices of two fingers are used rather than one of six, because a six-finger device
* binned by its total width (no hsa mode) fails the kit's model check.
xfall_sink1 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xfall_sink2 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xfall_sink3 out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* baseline correction
xcorrection feedback corr correction_source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ degenerated, gain r3 / rc
xcorrection_resistor correction_source vss vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 MOhm, about unity dc gain from corr

* wiring
cw_in in vss 20f
cw_out out vss 20f

.ends shaper
