nespeak noise-trigger margin
.param vth_offset=0.02
.include fixture.inc

vclk clk 0 0
vrst rst_n 0 {vdd}
vack ack 0 0
vinj inj_source 0 0
xdut vdd 0 dvdd 0 in hold ready pileup ack clk rst_n vbl vth ibias channel
chold hold 0 10p
cready ready 0 5p
cpileup pileup 0 5p

.include ../spice/channel.spice

.control
set wr_singlescale
set wr_vecnames

* threshold: lower vth until the discriminator fires at the settled baseline
op
let nominal = v(vth)
echo "vth_nominal = $&nominal"
dc vvth 0.72 0.60 -0.1m
let half = 0.5 * v(vdd)[0]
meas dc vth_fired find v(vth) when v(xdut.disc)=$&half cross=1

* noise at the discriminator input
noise v(xdut.sh_out) vinj dec 20 100 100meg
wrdata noise_trigger.txt onoise_spectrum
.endc
.end
