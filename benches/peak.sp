nespeak held peak at 16, 0.8, 8, 2 and 4 fC
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc
.include front.inc

* hits 8 us apart, large before small so that a reset residue shows
vinj inj_source 0 pwl(0 0 3u 0 3.002u 320m 11u 320m 11.002u 336m 19u 336m 19.002u 496m 27u 496m 27.002u 536m 35u 536m 35.002u 616m)

* bleed off 0.35 us after each hit, reset from 5.5 to 6 us, bleed on again after it
vbleed bleed_source 0 pwl(0 {vdd}
+ 3.35u {vdd} 3.352u 0 9u 0 9.002u {vdd}
+ 11.35u {vdd} 11.352u 0 17u 0 17.002u {vdd}
+ 19.35u {vdd} 19.352u 0 25u 0 25.002u {vdd}
+ 27.35u {vdd} 27.352u 0 33u 0 33.002u {vdd}
+ 35.35u {vdd} 35.352u 0 41u 0 41.002u {vdd})
rbleed bleed_source bleed_en 100
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0
+ 8.5u 0 8.502u {vdd} 9u {vdd} 9.002u 0
+ 16.5u 0 16.502u {vdd} 17u {vdd} 17.002u 0
+ 24.5u 0 24.502u {vdd} 25u {vdd} 25.002u 0
+ 32.5u 0 32.502u {vdd} 33u {vdd} 33.002u 0)
rreset reset_source hold_reset 100

xpeak vdd 0 sh_out hold vbl bleed_en hold_reset ib_peak ib_buffer peak
cw_bleed_en bleed_en 0 15f
cw_hold_reset hold_reset 0 15f
chold hold 0 10p

.include ../spice/peak.spice

.control
set wr_singlescale
set wr_vecnames
tran 5n 42u 0 10n
wrdata peak.txt v(sh_out) v(hold) v(vth) v(inj_source)
.endc
.end
