.subckt shaper vdd vss in out corr ib
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptop vtop ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop1 vtop vtop vtop2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop2 vtop2 vtop2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref ref nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcref vss ref vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
xnrefc refc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrefc refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcrefc vss refc vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
xrpz vtop gdz vss sky130_fd_pr__res_high_po w=0.35 l=500
xdivz gdz gdz in vss sky130_fd_pr__nfet_01v8 w=42 l=8 nf=100 ad=12.18 as=12.18 pd=142 ps=142
xpzout sum gdz in vss sky130_fd_pr__nfet_01v8 w=3.36 l=8 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xcpz in sum sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xatail atail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xa1 am sum atail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 ao ref atail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xam am am vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xao ao am vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaout v1 ao vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
xasink v1 nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xcca v1 ao sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1 v1 sum sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr1 v1 sum vss sky130_fd_pr__res_high_po w=0.35 l=1700
xrp1 v1 p1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xctail ctail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xc1n cm fb ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2n co p2 ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xco co cm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcout out co vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xcsink out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xccc out co sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xr3 out fb vss sky130_fd_pr__res_high_po w=0.35 l=3000
xrg fb refc vss sky130_fd_pr__res_high_po w=0.35 l=810
xpfix fb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorr fb corr corrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc corrs vss vss sky130_fd_pr__res_high_po w=0.35 l=3000
cw_in in vss 20f
cw_out out vss 20f
.ends shaper

