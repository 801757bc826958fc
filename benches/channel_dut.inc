* whole channel with its pin loads
xdut vdd 0 dvdd 0 in hold ready pileup ack clk rst_n vbl vth ibias channel
chold hold 0 10p
cready ready 0 5p
cpileup pileup 0 5p

.include ../spice/channel.spice
