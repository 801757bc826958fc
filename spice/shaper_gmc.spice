* shaper_gmc: pole-zero charge transfer and cr at the summing node, two gm-c lossy integrators, resistive gain stage

* degenerated transconductor unit, 0.5 uA tail, linear over about 0.4 V
.subckt shaper_transconductor vdd vss inp inn out nb
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit
xdegp sp tail vss sky130_fd_pr__res_high_po w=0.35 l=285   $ 265 kohm each side
xdegn sn tail vss sky130_fd_pr__res_high_po w=0.35 l=285
xpairp mirror inp sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ weak inversion at 0.25 uA
xpairn out inn sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadr1 vdd ms vss sky130_fd_pr__res_high_po w=0.35 l=860   $ 0.2 v at 0.25 uA, cuts the mirror noise
xloadr2 vdd os vss sky130_fd_pr__res_high_po w=0.35 l=860
xload1 mirror mirror ms vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 out mirror os vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shaper_transconductor

.subckt shaper_gmc vdd vss in out corr ib

* bias
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA reference unit
xpnb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA into the nmos diode
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit for every sink
xrnb nb nbf vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 meg, filter corner near 20 khz
xcnb vss nbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ about 3.5 pf gate capacitor

* filter reference, three sevenths of the supply
xrtop1 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrtop2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrtop3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrtop4 rt3 vh vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrbot1 vh rb1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrbot2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrbot3 rb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrref vh ref vss sky130_fd_pr__res_high_po w=0.35 l=3000   $ filter, its noise is common to every transconductor
xcref vss ref vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 20 pf

* pole-zero copy of the csa reset
xrst gz in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same device and level as the csa reset

* pole-zero capacitor, eight units equal to cf
xzero_cap1 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap2 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap3 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap4 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap5 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap6 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap7 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xzero_cap8 in sum sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* pole-zero mirror diode, ten units as in the csa
xzero_diode1 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode2 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode3 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode4 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode5 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode6 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode7 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode8 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode9 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_diode10 gz gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pole-zero output, eight units, eight times the reset current
xzero_out1 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out2 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out3 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out4 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out5 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out6 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out7 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xzero_out8 sum gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cr resistor, 0.5 us with the pole-zero capacitor
* The resistor returns to its own filtered reference, and the first transconductor compares sum with
* that node, because the charge of every hit ends on the return capacitor and would move a shared reference.
xrcr sum cr_ref vss sky130_fd_pr__res_high_po w=0.35 l=393   $ 365 kohm
xrcr_ref vh cr_ref vss sky130_fd_pr__res_high_po w=0.35 l=3000
xccr_ref vss cr_ref vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 20 pf

* first lossy integrator, gain three
xint1_in1 vdd vss sum cr_ref p1 nbf shaper_transconductor
xint1_in2 vdd vss sum cr_ref p1 nbf shaper_transconductor
xint1_in3 vdd vss sum cr_ref p1 nbf shaper_transconductor
xint1_in4 vdd vss sum cr_ref p1 nbf shaper_transconductor
xint1_in5 vdd vss sum cr_ref p1 nbf shaper_transconductor
xint1_in6 vdd vss sum cr_ref p1 nbf shaper_transconductor
xint1_loss1 vdd vss ref p1 p1 nbf shaper_transconductor
xint1_loss2 vdd vss ref p1 p1 nbf shaper_transconductor
xc2 p1 vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8   $ 1.25 pf, 0.5 us with two units

* second lossy integrator, gain two, inverting
xint2_in1 vdd vss ref p1 p2 nbf shaper_transconductor
xint2_in2 vdd vss ref p1 p2 nbf shaper_transconductor
xint2_in3 vdd vss ref p1 p2 nbf shaper_transconductor
xint2_in4 vdd vss ref p1 p2 nbf shaper_transconductor
xint2_loss1 vdd vss ref p2 p2 nbf shaper_transconductor
xint2_loss2 vdd vss ref p2 p2 nbf shaper_transconductor
xc3 p2 vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8   $ same as the first

* non-inverting gain stage
xctail ctail nbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit, 0.5 uA
xc1n cm fb ctail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ feedback side on the diode
xc2n co p2 ctail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ same unit as the line above
xcm cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xco co cm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcout out co vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1 uA
xcsink out nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA for the falling edge
xccc out co sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ miller, 0.2 pf
xr3 out fb vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 meg
xcfb out fb sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pf, flattens the feedback divider against the capacitance at fb
xrgt vdd fb vss sky130_fd_pr__res_high_po w=0.35 l=2180   $ 2 meg, the return carries the correction current
xrgb fb vss vss sky130_fd_pr__res_high_po w=0.35 l=2180   $ gain 1 + r3 / (rgt || rgb)

* baseline correction
xcorr fb corr corrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc corrs vss vss sky130_fd_pr__res_high_po w=0.35 l=3230

* wiring
cw_in in vss 20f
cw_out out vss 20f

.ends shaper_gmc
