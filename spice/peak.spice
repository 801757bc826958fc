* peak: peak_core driving the hold pin through hold_buffer

.subckt peak vdd vss in hold ref bleed_en hold_reset ib_peak ib_buffer
xcore vdd vss in hold_int ref bleed_en hold_reset ib_peak peak_core
xbuffer vdd vss hold_int hold ib_buffer hold_buffer
cw_hold_int hold_int vss 10f
.ends peak
