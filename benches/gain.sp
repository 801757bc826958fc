nespeak conversion gain at 1, 4 and 16 fC
.param vth_offset=0.02
.include fixture.inc
.include front.inc
.include threshold.inc

* hits of 1, 4 and 16 fC, 10 us apart
vinj inj_source 0 pwl(0 0 5u 0 5.002u 20m 15u 20m 15.002u 100m 25u 100m 25.002u 420m)

.include peak_load.inc

.control
tran 5n 35u 0 10n
meas tran base1 avg v(sh_out) from=4u to=4.95u
meas tran top1 max v(sh_out) from=5u to=10u
meas tran base2 avg v(sh_out) from=14u to=14.95u
meas tran top2 max v(sh_out) from=15u to=20u
meas tran base3 avg v(sh_out) from=24u to=24.95u
meas tran top3 max v(sh_out) from=25u to=30u
let gain1 = (top1 - base1) * 1e3 / 1
let gain2 = (top2 - base2) * 1e3 / 4
let gain3 = (top3 - base3) * 1e3 / 16
echo "gain_mv_fc = $&gain1"
echo "gain_mv_fc = $&gain2"
echo "gain_mv_fc = $&gain3"
.endc
.end
