* references, each through 1 kOhm with 100 nF
vvbl vbl_source 0 0.65
rvbl vbl_source vbl 1k
cvbl vbl 0 100n
iref vdd ibias 1u
rref vdd ibias 100meg

* detector: cdet and 1 nA at every temperature, anode on in
.param cdet=5p
ddet in vdet detector
.model detector d(is=1n cjo={cdet} m=0 n=1 xti=0 eg=0.0001 bv=100)

* charge injection, 50 fF from a 50 Ohm source
rinj inj_source inj 50
cinj inj in 50f
