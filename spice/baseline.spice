* baseline: current-division ota integrating on the corr capacitor

.subckt baseline vdd vss sense ref corr fast ib

* bias reference
xbias1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ five units for each 0.1 uA branch
xbias2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias4 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias5 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasout nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, 0.1 uA
xbiascas vcs ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* splitter gate, one long diode so the pair drains sit about 0.15 V above the sources
xcas1 vcs vcs cas1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ w/l near 0.01, strong inversion
xcas2 cas1 vcs cas2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas3 cas2 vcs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xnref1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ two tail units, 50 nA each
xnref2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* split tails, degeneration between the sources
xtail1 s1 nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 200 um2 so tail mismatch stays below 1 %
xtail2 s2 nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdeg s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=1900   $ 1.8 MOhm widens the linear range to about 0.2 V

* input pair
xm1 d1 sense s1 vss sky130_fd_pr__nfet_01v8 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58   $ 70 um2, wide for 0.65 V common mode at ss_cold
xm2 d2 ref s2 vss sky130_fd_pr__nfet_01v8 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58

* current splitter, one tenth to the output
xunit1 oa gu d1 vss sky130_fd_pr__nfet_01v8 w=28 l=10 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ 280 um2 unit, the split ratio sets the offset
xdump1 vdd gd d1 vss sky130_fd_pr__nfet_01v8 w=252 l=10 nf=9 ad=73.08 as=73.08 pd=509.22 ps=509.22   $ nine units
xunit2 ob gu d2 vss sky130_fd_pr__nfet_01v8 w=28 l=10 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ 280 um2 unit, the split ratio sets the offset
xdump2 vdd gd d2 vss sky130_fd_pr__nfet_01v8 w=252 l=10 nf=9 ad=73.08 as=73.08 pd=509.22 ps=509.22   $ nine units

* output mirrors, output pairs stacked to l=40 for output resistance
xpa oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 800 um2, 1 % of 10 nA is 2 mV at the input
xpa2 nc oa vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlevel nc nc na vss sky130_fd_pr__nfet_01v8 w=28 l=10 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ lifts the xpa2 drain to match xpa
xna na na nam vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ stack of two, a copy of the output stack
xnb nam na vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58
xna2 corr na ncm vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ stack of two for output resistance
xnb2 ncm na vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58
xpb ob ob pbm vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ stack of two, a copy of the output stack
xpc pbm ob vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpb2 corr ob pcm vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ stack of two for output resistance
xpc2 pcm ob vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fast mode: dump units off and unit gates at vdd, so the whole pair current reaches corr
xinvp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpn gd fastb vcs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes vcs, gates only
xdumpp gd fast vcs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes vcs at low supply
xdumpoff gd fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls the dump gates low
xunitn gu fastb vcs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes vcs, gates only
xunitp gu fast vcs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes vcs at low supply
xuniton gu fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeps the pair saturated at large input

* integrating capacitor
xcint corr vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100   $ 20 pF sets the 400 Hz crossover
cw_corr corr vss 20f
cw_sense sense vss 10f

.ends baseline
