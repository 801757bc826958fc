nespeak recovery of a small hit just after a 16 fC hit
.param vth_offset=0.02
.param small=0.75 alone=2u large=8u after=7u
.include fixture.inc
.include threshold.inc
.include microcontroller.inc

* the small hit alone, then 16 fC and the small hit just after the channel re-arms (20 mV a fC)
vinj inj_source 0 pwl(0 0 {alone} 0 {alone + 2n} {small * 20m} {large} {small * 20m} {large + 2n} {small * 20m + 320m}
+ {large + after} {small * 20m + 320m} {large + after + 2n} {small * 40m + 320m})

.include clocked.inc
xmicrocontroller vdd ready ack microcontroller

.control
set wr_singlescale
set wr_vecnames
tran 1n 18u 0 20n
wrdata recovery.txt v(hold) v(ready) v(inj_source) v(vbl) v(vdd)
.endc
.end
