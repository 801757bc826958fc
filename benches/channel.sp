nespeak whole channel with the sequencer
.param vth_offset=0.02
.include fixture.inc
vvth vth_source 0 {0.65 + vth_offset}
rvth vth_source vth 1k
cvth vth 0 100n
.include microcontroller.inc

* 16 fC at 13 us, then 0.75 fC just after the channel re-arms
vinj inj_source 0 pwl(0 0 13u 0 13.002u 320m 19.5u 320m 19.502u 335m)

vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_source rst_n 100
xdut vdd 0 dvdd 0 in hold ready pileup ack clk rst_n vbl vth ibias channel
chold hold 0 10p
cready ready 0 5p
cpileup pileup 0 5p

.include ../spice/channel.spice

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 25u 0 1n
wrdata channel.txt v(xdut.sh_out) v(hold) v(ready) v(ack) v(xdut.disc) v(vdd) v(inj_source)
.endc
.end
