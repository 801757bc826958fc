* peak detector as a load, held in reset
vbleed bleed_en 0 0
vreset hold_reset 0 {vdd}
xpeak vdd 0 sh_out hold vbl bleed_en hold_reset ib_peak ib_buffer peak
chold hold 0 10p

.include ../spice/peak.spice
