* channel: the whole nespeak IP
.include peak.spice
* the deck includes the sequencer, as kit cells or in d_cosim

.subckt channel vdd vss dvdd dvss in hold ready pileup ack clk rst_n vbl vth ibias

* bias
xbias vdd vss ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias

* signal path
xcsa vdd vss in csa_out ib_csa csa
xshaper vdd vss csa_out sh_out corr ib_shaper shaper
xbaseline vdd vss sh_out vbl corr fast ib_baseline baseline
xpeak vdd vss sh_out hold vbl bleed_en hold_reset ib_peak ib_buffer peak
xdisc vdd vss sh_out vth disc ib_disc discriminator
xtimer vdd vss disc long_pulse ib_timer pulse_timer

* logic
xfast rst_n dvss dvss dvdd dvdd fast sky130_fd_sc_hd__inv_1
xsequencer dvdd dvss clk rst_n disc long_pulse ack ready pileup bleed_en hold_reset sequencer

* wire loads
cw_csa_out csa_out vss 15f   $ csa to shaper
cw_sh_out sh_out vss 40f   $ shaper to four inputs across the core
cw_vbl vbl vss 30f   $ pin to baseline and reset switch
cw_vth vth vss 20f
cw_disc disc dvss 10f
cw_long_pulse long_pulse dvss 10f
cw_bleed_en bleed_en dvss 15f
cw_hold_reset hold_reset dvss 15f
cw_fast fast dvss 10f

.ends channel
