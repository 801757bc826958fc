* sequencer: the rtl in verilator, with kit cells at its pins
.subckt sequencer VPWR VGND clk rst_n disc long_pulse ack ready pileup bleed_en hold_reset

* inputs, each read by a kit buffer
xclk_in clk VGND VGND VPWR VPWR clk_cell sky130_fd_sc_hd__buf_1
xrst_n_in rst_n VGND VGND VPWR VPWR rst_n_cell sky130_fd_sc_hd__buf_1
xdisc_in disc VGND VGND VPWR VPWR disc_cell sky130_fd_sc_hd__buf_1
xlong_pulse_in long_pulse VGND VGND VPWR VPWR long_pulse_cell sky130_fd_sc_hd__buf_1
xack_in ack VGND VGND VPWR VPWR ack_cell sky130_fd_sc_hd__buf_1
aread [clk_cell rst_n_cell disc_cell long_pulse_cell ack_cell] [clk_bit rst_n_bit disc_bit long_pulse_bit ack_bit] read
.model read adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p

* logic, one input and one output vector in the order of sequencer_cosim.v
alogic [clk_bit rst_n_bit disc_bit long_pulse_bit ack_bit] [ready_bit pileup_bit bleed_en_bit hold_reset_bit] logic
.model logic d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so"

* outputs, each driven by a kit buffer
adrive [ready_bit pileup_bit bleed_en_bit hold_reset_bit] [ready_cell pileup_cell bleed_en_cell hold_reset_cell] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=0.2n t_fall=0.2n
xready_out ready_cell VGND VGND VPWR VPWR ready sky130_fd_sc_hd__buf_1
xpileup_out pileup_cell VGND VGND VPWR VPWR pileup sky130_fd_sc_hd__buf_1
xbleed_en_out bleed_en_cell VGND VGND VPWR VPWR bleed_en sky130_fd_sc_hd__buf_1
xhold_reset_out hold_reset_cell VGND VGND VPWR VPWR hold_reset sky130_fd_sc_hd__buf_1

.ends sequencer
