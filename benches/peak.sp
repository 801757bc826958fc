nespeak held peak at 16, 0.8, 8, 2 and 4 fC
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc
.include front.inc

.param first=3u spacing=8u edge=2n fc=20m
.param bleed_delay=0.35u reset_at=5.5u reset_length=0.5u

* hits 8 us apart, large before small so that a reset residue shows (20 mV on 50 fF is 1 fC)
vinj inj_source 0 pwl(0 0
+ {first} 0 {first + edge} {16 * fc}
+ {first + spacing} {16 * fc} {first + spacing + edge} {16.8 * fc}
+ {first + 2 * spacing} {16.8 * fc} {first + 2 * spacing + edge} {24.8 * fc}
+ {first + 3 * spacing} {24.8 * fc} {first + 3 * spacing + edge} {26.8 * fc}
+ {first + 4 * spacing} {26.8 * fc} {first + 4 * spacing + edge} {30.8 * fc})

* bleed off after each hit, reset, bleed on again after the reset
vbleed bleed_source 0 pwl(0 {vdd}
+ {first + bleed_delay} {vdd} {first + bleed_delay + edge} 0 {first + reset_at + reset_length} 0 {first + reset_at + reset_length + edge} {vdd}
+ {first + spacing + bleed_delay} {vdd} {first + spacing + bleed_delay + edge} 0 {first + spacing + reset_at + reset_length} 0 {first + spacing + reset_at + reset_length + edge} {vdd}
+ {first + 2 * spacing + bleed_delay} {vdd} {first + 2 * spacing + bleed_delay + edge} 0 {first + 2 * spacing + reset_at + reset_length} 0 {first + 2 * spacing + reset_at + reset_length + edge} {vdd}
+ {first + 3 * spacing + bleed_delay} {vdd} {first + 3 * spacing + bleed_delay + edge} 0 {first + 3 * spacing + reset_at + reset_length} 0 {first + 3 * spacing + reset_at + reset_length + edge} {vdd}
+ {first + 4 * spacing + bleed_delay} {vdd} {first + 4 * spacing + bleed_delay + edge} 0 {first + 4 * spacing + reset_at + reset_length} 0 {first + 4 * spacing + reset_at + reset_length + edge} {vdd})
rbleed bleed_source bleed_en 100
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0
+ {first + reset_at} 0 {first + reset_at + edge} {vdd} {first + reset_at + reset_length} {vdd} {first + reset_at + reset_length + edge} 0
+ {first + spacing + reset_at} 0 {first + spacing + reset_at + edge} {vdd} {first + spacing + reset_at + reset_length} {vdd} {first + spacing + reset_at + reset_length + edge} 0
+ {first + 2 * spacing + reset_at} 0 {first + 2 * spacing + reset_at + edge} {vdd} {first + 2 * spacing + reset_at + reset_length} {vdd} {first + 2 * spacing + reset_at + reset_length + edge} 0
+ {first + 3 * spacing + reset_at} 0 {first + 3 * spacing + reset_at + edge} {vdd} {first + 3 * spacing + reset_at + reset_length} {vdd} {first + 3 * spacing + reset_at + reset_length + edge} 0)
rreset reset_source hold_reset 100

xpeak vdd 0 sh_out hold vbl bleed_en hold_reset ib_peak ib_buffer peak
cw_bleed_en bleed_en 0 15f
cw_hold_reset hold_reset 0 15f
chold hold 0 10p

.include ../spice/peak.spice

.control
set wr_singlescale
set wr_vecnames
tran 5n 42u 0 20n
wrdata peak.txt v(sh_out) v(hold) v(vth) v(inj_source)
.endc
.end
