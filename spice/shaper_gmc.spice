* shaper_gmc: pole-zero charge transfer, charge integrator, two gm-c lossy integrators, gain stage

* degenerated transconductor unit, 0.5 uA tail
.subckt shaper_transconductor vdd vss inp inn out nb
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdegp sp tail vss sky130_fd_pr__res_high_po w=0.35 l=860   $ 0.2 V at 0.25 uA, all the tail room at ss_cold
xdegn sn tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xpairp mirror inp sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn out inn sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadr1 vdd ms vss sky130_fd_pr__res_high_po w=0.35 l=430   $ 0.1 V, what the pmos threshold leaves at ss_cold
xloadr2 vdd os vss sky130_fd_pr__res_high_po w=0.35 l=430
xload1 mirror mirror ms vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ wide, 1.05 V gate drive at ss_cold
xload2 out mirror os vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
.ends shaper_transconductor

.subckt shaper_gmc vdd vss in out corr ib

* bias
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA reference unit
xpnb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA into the nmos diode
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit for every sink
xrnb nb nbf vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 MOhm, filter corner near 20 kHz
xcnb vss nbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ about 3.5 pF gate capacitor

* integrator reference, 0.6 vdd
xrh1 vdd vh vss sky130_fd_pr__res_high_po w=0.35 l=2000   $ raised from half the supply for the transconductor tails
xrh2 vh vss vss sky130_fd_pr__res_high_po w=0.35 l=3000
xrref vh ref vss sky130_fd_pr__res_high_po w=0.35 l=3000
xcref vss ref vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 20 pF

* filter bias and reference
* The transconductor tails move with the signal and couple into their bias and reference gates. A
* shared node would carry that back into the integrator and close a second loop around it, so the
* filter has its own bias diode and its own divider.
xfpnb fnb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfnb fnb fnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfnb fnb fnbf vss sky130_fd_pr__res_high_po w=0.35 l=2150
xcfnb vss fnbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xrfh1 vdd fvh vss sky130_fd_pr__res_high_po w=0.35 l=2000
xrfh2 fvh vss vss sky130_fd_pr__res_high_po w=0.35 l=3000
xrfref fvh fref vss sky130_fd_pr__res_high_po w=0.35 l=3000
xcfref vss fref vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92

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

* charge integrator, nmos pair with the summing node on the diode side
xatail atail nbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32   $ four units, 2 uA
xa1 am sum atail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32   $ 80 um2 for low flicker noise
xa2 ao ref atail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xam am am vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32   $ wide, keeps xa1 saturated with ref at 0.6 vdd
xao ao am vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xaout v1 ao vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xasink v1 nbf vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74   $ three units, 1.5 uA
xcca v1 ao sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ miller, 0.8 pF against the transconductor gates on v1
xc1 v1 sum sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2   $ 0.66 pF, v1 stays inside the transconductor range
xr1 v1 sum vss sky130_fd_pr__res_high_po w=0.35 l=589

* first lossy integrator, gain two, inverting
* The signal drives the output side of each pair, because the diode side has too little drain room
* at ss_cold once its source follows the input.
xa_in1 vdd vss fref v1 p1 fnbf shaper_transconductor
xa_in2 vdd vss fref v1 p1 fnbf shaper_transconductor
xa_in3 vdd vss fref v1 p1 fnbf shaper_transconductor
xa_in4 vdd vss fref v1 p1 fnbf shaper_transconductor
xca p1 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* loss of the first integrator, two units on shared nodes
xa_loss_tail1 a_loss_tail fnbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_loss_tail2 a_loss_tail fnbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_loss_degp1 a_loss_sp a_loss_tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xa_loss_degp2 a_loss_sp a_loss_tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xa_loss_degn1 a_loss_sn a_loss_tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xa_loss_degn2 a_loss_sn a_loss_tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xa_loss_pairp1 a_loss_mirror fref a_loss_sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_loss_pairp2 a_loss_mirror fref a_loss_sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_loss_pairn1 p1 p1 a_loss_sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_loss_pairn2 p1 p1 a_loss_sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_loss_loadr1 vdd a_loss_ms vss sky130_fd_pr__res_high_po w=0.35 l=430
xa_loss_loadr2 vdd a_loss_ms vss sky130_fd_pr__res_high_po w=0.35 l=430
xa_loss_loadr3 vdd a_loss_os vss sky130_fd_pr__res_high_po w=0.35 l=430
xa_loss_loadr4 vdd a_loss_os vss sky130_fd_pr__res_high_po w=0.35 l=430
xa_loss_load1 a_loss_mirror a_loss_mirror a_loss_ms vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xa_loss_load2 a_loss_mirror a_loss_mirror a_loss_ms vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xa_loss_load3 p1 a_loss_mirror a_loss_os vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xa_loss_load4 p1 a_loss_mirror a_loss_os vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* second lossy integrator, unity gain, inverting
xb_in1 vdd vss fref p1 p2 fnbf shaper_transconductor
xcb p2 vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* p2 shifted about 0.15 V down, so the gain stage pair keeps its drains saturated at ss_cold
xb_shift p2 fref shift_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_shift_r shift_source vss vss sky130_fd_pr__res_high_po w=0.35 l=2325   $ degenerated, a bare mirror sink was the largest single noise term

* loss of the second integrator, one unit
xb_loss_tail b_loss_tail fnbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_loss_degp b_loss_sp b_loss_tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xb_loss_degn b_loss_sn b_loss_tail vss sky130_fd_pr__res_high_po w=0.35 l=860
xb_loss_pairp b_loss_mirror fref b_loss_sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_loss_pairn p2 p2 b_loss_sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_loss_loadr1 vdd b_loss_ms vss sky130_fd_pr__res_high_po w=0.35 l=430
xb_loss_loadr2 vdd b_loss_os vss sky130_fd_pr__res_high_po w=0.35 l=430
xb_loss_load1 b_loss_mirror b_loss_mirror b_loss_ms vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xb_loss_load2 p2 b_loss_mirror b_loss_os vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* non-inverting gain stage
xctail ctail nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA
xc1n cm fb ctail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ feedback side on the diode
xc2n co p2 ctail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcm cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xco co cm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcout out co vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xcsink out nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA for the falling edge
xccc out cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ miller, 0.5 pF
xrz cz co vss sky130_fd_pr__res_high_po w=0.35 l=130   $ 120 kOhm, moves the miller zero out of the loop band
xr3 out fb vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 MOhm
xc3 out fb sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 0.08 pF, phase lead for the gain stage loop
xrgt vdd fb vss sky130_fd_pr__res_high_po w=0.35 l=1382
xrgb fb vss vss sky130_fd_pr__res_high_po w=0.35 l=1817

* baseline correction
xcorr fb corr corrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc corrs vss vss sky130_fd_pr__res_high_po w=0.35 l=3230

* wiring
cw_in in vss 20f
cw_out out vss 20f

.ends shaper_gmc
