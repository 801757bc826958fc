* shaper: pole-zero charge transfer, charge integrator, rc pole, gain stage with its own pole

.subckt shaper vdd vss in out corr ib

* bias
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA reference unit
xpnb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA into the nmos diode
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.5 uA unit for every sink
xrnb nb nbf vss sky130_fd_pr__res_high_po w=0.35 l=2150   $ about 2 meg, filter corner near 20 khz
xcnb vss nbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ about 3.5 pf gate capacitor

* half supply reference
xrh1 vdd vh vss sky130_fd_pr__res_high_po w=0.35 l=3000   $ about 3 meg each half
xrh2 vh vss vss sky130_fd_pr__res_high_po w=0.35 l=3000   $ same unit as the line above
xrref vh ref vss sky130_fd_pr__res_high_po w=0.35 l=3000   $ filter for the integrator reference
xcref vss ref vss vss sky130_fd_pr__nfet_01v8 w=120 l=20 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92   $ about 20 pf, ref noise sees the integrator noise gain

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
xa1 am sum atail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16   $ 80 um2 for low flicker noise
xa2 ao ref atail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16   $ same unit as the line above
xam am am vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ long mirror, low gm against the pair
xao ao am vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same unit as the line above
xaout v1 ao vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74   $ pulls v1 up hard
xasink v1 nbf vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74   $ three units, 1.5 uA
xcca v1 ao sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ miller, 0.5 pf
xc1 v1 sum sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6   $ 0.28 pf, charge gain 8 cf / c1
xr1 v1 sum vss sky130_fd_pr__res_high_po w=0.35 l=1640   $ 1.5 meg, 0.38 us with c1

* passive pole
xrp1 v1 p1 vss sky130_fd_pr__res_high_po w=0.35 l=165   $ 150 kohm
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.5 pf

* non-inverting gain stage, feedback capacitor gives the last pole
xctail ctail nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ two units, 1 uA
xc1n cm fb ctail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ feedback side on the diode
xc2n co p1 ctail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ same unit as the line above
xcm cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ 0.5 uA, wide and short so that cm stays 0.49 v above vss at ss_cold
xco co cm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16   $ same unit as the line above
xcout out co vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9   $ 3 uA with its gate near the mirror level
xccc out co sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ miller, 0.3 pf
xr3 out fb vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 meg
xc3 out fb sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6   $ 0.12 pf, 0.38 us with r3
xrgt vdd fb vss sky130_fd_pr__res_high_po w=0.35 l=1806   $ gain return split between the rails, 990 kohm at 0.59 vdd
xrgb fb vss vss sky130_fd_pr__res_high_po w=0.35 l=2600   $ lower half of the gain return divider

* falling edge sink, three two-unit devices, 3 uA
* Three devices of two fingers are used rather than one of six, because a six-finger device
* binned by its total width (no hsa mode) fails the kit's model check.
xcsink1 out nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcsink2 out nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcsink3 out nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* baseline correction
xcorr fb corr corrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ degenerated, gain r3 / rc
xrc corrs vss vss sky130_fd_pr__res_high_po w=0.35 l=3230   $ 3 meg, about unity dc gain from corr

* wiring
cw_in in vss 20f
cw_out out vss 20f

.ends shaper
