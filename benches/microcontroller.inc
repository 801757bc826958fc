* microcontroller: ack rises read_delay after ready and falls once ready is low
.subckt microcontroller vdd ready ack read_delay=1.5u
eready ready_copy 0 ready 0 1
rline_source ready_copy ready_line 1k
tready ready_line 0 ready_late 0 z0=1k td={read_delay}
rline_end ready_late 0 1k
back ack_logic 0 v = v(vdd) * 0.5 * (1 + tanh((v(ready) - 0.5 * v(vdd)) / 0.02)) * 0.5 * (1 + tanh((v(ready_late) - 0.25 * v(vdd)) / 0.02))
rack_logic ack_logic ack_edge 1k
cack_logic ack_edge 0 1p
eack ack_source 0 ack_edge 0 1
rack ack_source ack 100
.ends microcontroller
