nespeak whole channel with the sequencer
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc
.include microcontroller.inc
xmicrocontroller vdd ready ack microcontroller

* 16 fC at 13 us, then 0.75 fC just after the channel re-arms
vinj inj_source 0 pwl(0 0 13u 0 13.002u 320m 19.5u 320m 19.502u 335m)

vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_source rst_n 100
.include channel_dut.inc
.include ../rtl/sequencer_cosim.spice

* the logic runs in d_cosim, so the analog tolerance can be relaxed
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
tran 1n 25u 0 20n
wrdata channel.txt v(xdut.sh_out) v(hold) v(ready) v(ack) v(xdut.disc) v(vdd) v(inj_source)
.endc
.end
