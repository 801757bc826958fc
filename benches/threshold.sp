nespeak small hit against a raised threshold
.param vth_offset=0.026
.include fixture.inc
.include threshold.inc
.include microcontroller.inc
xmicrocontroller vdd ready ack microcontroller

.param hit=3u edge=2n fc=20m

* 0.75 fC (20 mV on 50 fF is 1 fC)
vinj inj_source 0 pwl(0 0 {hit} 0 {hit + edge} {0.75 * fc})

.include clocked.inc

.control
set wr_singlescale
set wr_vecnames
tran 1n 8u 0 20n
wrdata threshold.txt v(ready) v(vdd) v(inj_source)
.endc
.end
