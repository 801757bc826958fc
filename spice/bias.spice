* bias: one reference current mirrored to each block

.subckt bias vdd vss ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc

* reference diode, two units of 0.5 uA
xref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ l=4 for output resistance and matching
xref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above

* outputs, one unit a 0.5 uA
xcsa1 ib_csa ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA into the csa mirror
xcsa2 ib_csa ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above
xshaper ib_shaper ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above
xbaseline ib_baseline ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above
xpeak ib_peak ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above
xbuffer ib_buffer ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above
xdisc ib_disc ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the line above

.ends bias
