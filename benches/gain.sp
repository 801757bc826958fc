nespeak conversion gain at 1, 4 and 16 fC, and the pulse tail after 0.8 to 16 fC
.param vth_offset=0.02
.include fixture.inc
.include front.inc
.include threshold.inc

.param first=5u spacing=10u edge=2n fc=20m

* hits of 0.8, 1, 4 and 16 fC, 10 us apart (20 mV on 50 fF is 1 fC)
vinj inj_source 0 pwl(0 0
+ {first} 0 {first + edge} {0.8 * fc}
+ {first + spacing} {0.8 * fc} {first + spacing + edge} {1.8 * fc}
+ {first + 2 * spacing} {1.8 * fc} {first + 2 * spacing + edge} {5.8 * fc}
+ {first + 3 * spacing} {5.8 * fc} {first + 3 * spacing + edge} {21.8 * fc})

.include peak_load.inc

.control
set wr_singlescale
set wr_vecnames
tran 5n 45u 0 10n
meas tran base1 avg v(sh_out) from=14u to=14.95u
meas tran top1 max v(sh_out) from=15u to=20u
meas tran base2 avg v(sh_out) from=24u to=24.95u
meas tran top2 max v(sh_out) from=25u to=30u
meas tran base3 avg v(sh_out) from=34u to=34.95u
meas tran top3 max v(sh_out) from=35u to=40u
let gain1 = (top1 - base1) * 1e3 / 1
let gain2 = (top2 - base2) * 1e3 / 4
let gain3 = (top3 - base3) * 1e3 / 16
echo "gain_mv_fc = $&gain1"
echo "gain_mv_fc = $&gain2"
echo "gain_mv_fc = $&gain3"
wrdata gain.txt v(sh_out) v(inj_source)
.endc
.end
