nespeak baseline 1 ms after a 10 mV step on vdd, detector cathode on vdd
.param vth_offset=0.02
.param supply_step=10m supply_edge=100n step_at=10u

* vdd steps up once, the detector's cathode on it through 0 V
vdd vdd 0 dc {vdd} pwl(0 {vdd} {step_at} {vdd} {step_at + supply_edge} {vdd + supply_step})
vdet vdet vdd 0

.include board.inc

* front.inc holds fast low, as rst_n high does, so the baseline holder is in its slow mode
.include front.inc
.include threshold.inc
vinj inj_source 0 0
.include peak_load.inc

.control
set wr_singlescale
set wr_vecnames
save v(sh_out)

* The baseline settles over milliseconds, so the step is coarse once the edge has passed.
tran 100n 1.01m 0 300n
meas tran before avg v(sh_out) from=5u to=9.95u
meas tran after find v(sh_out) at=1.01m
let shift = (after - before) * 1e3
echo "shift_mv = $&shift"
wrdata supply_baseline.txt v(sh_out)
.endc
.end
