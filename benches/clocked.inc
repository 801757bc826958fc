* clock, reset and the whole channel, its sequencer in d_cosim
vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_source rst_n 100
.include channel_dut.inc
.include ../rtl/sequencer_cosim.spice

* the logic runs in d_cosim, so the analog tolerance can be relaxed
.options reltol=1e-3
