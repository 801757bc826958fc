nespeak start-up with the baseline capacitor at either rail
.param vth_offset=0.02

* supplies ramp in 20 us, rst_n low for 1 ms after that, no clock
vdd vdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {vdd})
vdet vdet 0 pwl(0 0 20u {vdd})
vrst rst_source 0 pwl(0 0 1.02m 0 1.0202m {vdd})
rrst rst_source rst_n 100
vclk clk 0 0
vack ack 0 0

* references
vvbl vbl_source 0 0.65
rvbl vbl_source vbl 1k
cvbl vbl 0 100n
.include threshold.inc
iref_low vdd ibias_low pwl(0 0 20u 1u)
rref_low vdd ibias_low 100meg
iref_high vdd ibias_high pwl(0 0 20u 1u)
rref_high vdd ibias_high 100meg

* two channels, one with its baseline capacitor at each rail
dlow in_low vdet detector
dhigh in_high vdet detector
.model detector d(is=1n cjo=5p m=0 n=1 xti=0 eg=0.0001 bv=100)
xlow vdd 0 dvdd 0 in_low hold_low ready_low pileup_low ack clk rst_n vbl vth ibias_low channel
xhigh vdd 0 dvdd 0 in_high hold_high ready_high pileup_high ack clk rst_n vbl vth ibias_high channel
chold_low hold_low 0 10p
chold_high hold_high 0 10p
cready_low ready_low 0 5p
cready_high ready_high 0 5p
cpileup_low pileup_low 0 5p
cpileup_high pileup_high 0 5p
.ic v(xlow.corr)=0 v(xhigh.corr)={vdd}

.include ../spice/channel.spice

.control
set wr_singlescale
set wr_vecnames
tran 100n 6m 0 2u uic
wrdata baseline.txt v(xlow.sh_out) v(xhigh.sh_out) v(xlow.corr) v(xhigh.corr)
.endc
.end
