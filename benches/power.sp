nespeak idle power with the clock running
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc

vinj inj_source 0 0
vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_source rst_n 100
vack ack 0 0
.include channel_dut.inc
.include ../build/sequencer/sequencer.spice

* The sequencer stays as kit cells at signoff's reltol of 1e-4. At 1e-3 it left reset
* with its bleed flop unset, and the armed level below catches that.

.control
tran 0.5n 2.5u 0 1n
meas tran analog avg i(vdd) from=1.5u to=2.5u
meas tran digital avg i(vdvdd) from=1.5u to=2.5u
meas tran armed find v(xdut.bleed_en) at=2.5u
let power_uw = -(analog + digital) * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
