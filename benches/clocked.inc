* clock, reset and the whole channel, its sequencer in d_cosim
.param period=100n clock_edge=2n release=1u
vclk clk_source 0 pulse(0 {vdd} 20n {clock_edge} {clock_edge} {period / 2 - clock_edge} {period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {release} 0 {release + clock_edge} {vdd})
rrst rst_source rst_n 100
.include channel_dut.inc
.include ../rtl/sequencer_cosim.spice

* the logic runs in d_cosim, so the analog tolerance can be relaxed
.options reltol=1e-3
