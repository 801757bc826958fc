nespeak start-up of the front end with the baseline capacitor at either rail
.param vth_offset=0.02

* supplies ramp in 20 us, rst_n low for 1 ms after that, no clock
* Each source has a dc value for the operating point that the other benches start from.
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vdvdd dvdd 0 dc {vdd} pwl(0 0 20u {vdd})
vdet vdet 0 dc {vdd} pwl(0 0 20u {vdd})
vrst rst_source 0 dc {vdd} pwl(0 0 1.02m 0 1.0202m {vdd})
rrst rst_source rst_n 100

* references
vvbl vbl_source 0 0.65
rvbl vbl_source vbl 1k
cvbl vbl 0 100n
.include threshold.inc
.model detector d(is=1n cjo=5p m=0 n=1 xti=0 eg=0.0001 bv=100)

* The baseline capacitor is held at its rail through the ramp by a bench switch, because
* an initial condition alone is lost at once through the output devices' junctions.
vrail_hold rail_hold 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
.model rail_switch sw vt={0.5 * vdd} vh=0 ron=100 roff=1e14

* front end with its loads, the peak detector held in reset
.subckt front_end vdd dvdd vdet rst_n vbl vth rail rail_hold
iref vdd ibias dc 1u pwl(0 0 20u 1u)
rref vdd ibias 100meg
ddet in vdet detector
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
* the pulse timer is not in this bench, so its bias output sinks from vdd through 1 MOhm
rtimer_load vdd ib_timer 1meg
xcsa vdd 0 in csa_out ib_csa csa
xshaper vdd 0 csa_out sh_out corr ib_shaper shaper
xbaseline vdd 0 sh_out vbl corr fast ib_baseline baseline
xdisc vdd 0 sh_out vth disc ib_disc discriminator
xpeak vdd 0 sh_out hold vbl 0 vdd ib_peak ib_buffer peak
xfast rst_n 0 0 dvdd dvdd fast sky130_fd_sc_hd__inv_1
chold hold 0 10p
cw_csa_out csa_out 0 15f
cw_sh_out sh_out 0 40f
cw_disc disc 0 10f
cw_fast fast 0 10f
srail corr rail rail_hold 0 rail_switch
.ends front_end

xlow vdd dvdd vdet rst_n vbl vth 0 rail_hold front_end
xhigh vdd dvdd vdet rst_n vbl vth vdd rail_hold front_end

.include ../spice/peak.spice
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames

* operating point at full supply with rst_n high
op
let csa_out_op = v(xlow.csa_out)
let corr_op = v(xlow.corr)
echo "csa_out_op = $&csa_out_op"
echo "corr_op = $&corr_op"

tran 100n 6m 0 5u uic
wrdata baseline.txt v(xlow.sh_out) v(xhigh.sh_out) v(xlow.corr) v(xhigh.corr) v(xlow.csa_out) v(xhigh.csa_out)
.endc
.end
