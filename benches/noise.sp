nespeak equivalent noise charge from .noise
.param vth_offset=0.02
.include fixture.inc
.include front.inc
.include threshold.inc

.param hit=5u edge=2n fc=20m

* a 1 fC hit for the pulse gain, and a test current at in for the transfer of the leakage
vinj inj_source 0 pwl(0 0 {hit} 0 {hit + edge} {fc})
itest 0 in dc 0 ac 1

.include peak_load.inc

.control
set wr_singlescale
set wr_vecnames

* pulse gain
tran 5n 12u 0 10n
meas tran baseline avg v(sh_out) from=4u to=4.95u
meas tran top max v(sh_out) from=5u to=10u
let volts_per_coulomb = (top - baseline) / 1e-15
echo "volts_per_coulomb = $&volts_per_coulomb"

* with the detector's 1 nA
op
let leakage = -@ddet[id]
echo "leakage_a = $&leakage"
noise v(sh_out) itest dec 20 100 100meg
setplot previous
wrdata noise_leakage.txt onoise_spectrum

* transfer from the detector node
ac dec 20 100 100meg
wrdata transimpedance.txt v(sh_out)

* without leakage
altermod detector is = 1e-15
op
noise v(sh_out) itest dec 20 100 100meg
setplot previous
wrdata noise_no_leakage.txt onoise_spectrum
.endc
.end
