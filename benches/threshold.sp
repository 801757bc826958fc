nespeak small hit against a raised threshold
.param vth_offset=0.026
.include fixture.inc
.include threshold.inc
.include microcontroller.inc
xmicrocontroller vdd ready ack microcontroller

* 0.75 fC at 3 us
vinj inj_source 0 pwl(0 0 3u 0 3.002u 15m)

.include clocked.inc

.control
set wr_singlescale
set wr_vecnames
tran 1n 8u 0 20n
wrdata threshold.txt v(ready) v(vdd) v(inj_source)
.endc
.end
