nespeak small hit against a raised threshold
.param vth_offset=0.026
.include fixture.inc
.include threshold.inc
.include microcontroller.inc
xmicrocontroller vdd ready ack microcontroller

* 0.75 fC at 3 us
vinj inj_source 0 pwl(0 0 3u 0 3.002u 15m)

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
tran 1n 8u 0 20n
wrdata threshold.txt v(ready) v(vdd) v(inj_source)
.endc
.end
