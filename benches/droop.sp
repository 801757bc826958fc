nespeak hold droop with the bleed off and on
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc
.include front.inc

* 0.8, 4 and 16 fC, 50 us apart
vinj inj_source 0 pwl(0 0 2u 0 2.002u 16m 52u 16m 52.002u 96m 102u 96m 102.002u 416m)

* bleed off from 0.35 us after a hit, on again from 24 us, reset from 45 to 46 us
vbleed bleed_source 0 pwl(0 {vdd}
+ 2.35u {vdd} 2.352u 0 26u 0 26.002u {vdd}
+ 52.35u {vdd} 52.352u 0 76u 0 76.002u {vdd}
+ 102.35u {vdd} 102.352u 0 126u 0 126.002u {vdd})
rbleed bleed_source bleed_en 100
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0
+ 47u 0 47.002u {vdd} 48u {vdd} 48.002u 0
+ 97u 0 97.002u {vdd} 98u {vdd} 98.002u 0)
rreset reset_source hold_reset 100

xpeak vdd 0 sh_out hold vbl bleed_en hold_reset ib_peak ib_buffer peak
cw_bleed_en bleed_en 0 15f
cw_hold_reset hold_reset 0 15f
chold hold 0 10p

.include ../spice/peak.spice

.control
set wr_singlescale
set wr_vecnames
tran 10n 147u 0 20n
wrdata droop.txt v(hold) v(inj_source)
.endc
.end
