nespeak hold droop with the bleed off and on
.param vth_offset=0.02
.include fixture.inc
.include threshold.inc
.include front.inc

.param first=2u spacing=50u edge=2n fc=20m
.param bleed_delay=0.35u bleed_back=24u reset_at=45u reset_length=1u

* 0.8, 4 and 16 fC, 50 us apart (20 mV on 50 fF is 1 fC)
vinj inj_source 0 pwl(0 0
+ {first} 0 {first + edge} {0.8 * fc}
+ {first + spacing} {0.8 * fc} {first + spacing + edge} {4.8 * fc}
+ {first + 2 * spacing} {4.8 * fc} {first + 2 * spacing + edge} {20.8 * fc})

* bleed off after a hit and on again while the hold droops, then reset
vbleed bleed_source 0 pwl(0 {vdd}
+ {first + bleed_delay} {vdd} {first + bleed_delay + edge} 0 {first + bleed_back} 0 {first + bleed_back + edge} {vdd}
+ {first + spacing + bleed_delay} {vdd} {first + spacing + bleed_delay + edge} 0 {first + spacing + bleed_back} 0 {first + spacing + bleed_back + edge} {vdd}
+ {first + 2 * spacing + bleed_delay} {vdd} {first + 2 * spacing + bleed_delay + edge} 0 {first + 2 * spacing + bleed_back} 0 {first + 2 * spacing + bleed_back + edge} {vdd})
rbleed bleed_source bleed_en 100
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0
+ {first + reset_at} 0 {first + reset_at + edge} {vdd} {first + reset_at + reset_length} {vdd} {first + reset_at + reset_length + edge} 0
+ {first + spacing + reset_at} 0 {first + spacing + reset_at + edge} {vdd} {first + spacing + reset_at + reset_length} {vdd} {first + spacing + reset_at + reset_length + edge} 0)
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
