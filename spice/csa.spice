.subckt csa vdd vss in out ib
xpref pref ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfloor pref ib vss sky130_fd_pr__res_high_po w=0.35 l=350
xrpb ib pbf vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcpb vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
xpnb nb pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrnb nb nbf vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcnb vss nbf vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xnpc pcas nbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpvc vcn pbf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvc1 vcn vcn vc2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvc2 vc2 vc2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin fold in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
xsink fold nbf vss vss sky130_fd_pr__nfet_01v8 w=10.92 l=8 nf=26 ad=3.1668 as=3.1668 pd=36.92 ps=36.92
xcasn x vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload pm pbf vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xcasp x pcas pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xfol vdd x out vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfsink out nbf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xcf in out sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrf vcn gd vss sky130_fd_pr__res_high_po w=0.35 l=500
xdiv gd gd out vss sky130_fd_pr__nfet_01v8 w=42 l=8 nf=100 ad=12.18 as=12.18 pd=142 ps=142
xdivout in gd out vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor in pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_in in vss 30f
cw_out out vss 20f
cw_x x vss 5f
.ends csa

