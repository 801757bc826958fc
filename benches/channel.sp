nespeak whole channel with the sequencer
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc
.include microcontroller.inc
xmicrocontroller vdd ready ack microcontroller

* 16 fC at 13 us, then 0.75 fC just after the channel re-arms
vinj inj_source 0 pwl(0 0 13u 0 13.002u 320m 19.5u 320m 19.502u 335m)

.include clocked.inc

.control
set wr_singlescale
set wr_vecnames
tran 1n 25u 0 20n
wrdata channel.txt v(xdut.sh_out) v(hold) v(ready) v(ack) v(xdut.disc) v(vdd) v(inj_source)
.endc
.end
