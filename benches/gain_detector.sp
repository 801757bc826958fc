nespeak conversion gain and charge amplifier rise against detector capacitance
.param vth_offset=0.02
.include fixture.inc
.include front.inc
.include threshold.inc

.param hit=5u edge=2n fc=20m charge=4

* 4 fC (20 mV on 50 fF is 1 fC)
vinj inj_source 0 pwl(0 0 {hit} 0 {hit + edge} {charge * fc})

.include peak_load.inc

.control
* one run a detector capacitance; every run makes its own plot, so a measure that finds
* nothing leaves its name undefined there instead of keeping the last run's value
foreach capacitance 2p 5p 10p 20p
  alterparam cdet=$capacitance
  reset
  tran 5n 10u 0 10n
  meas tran base avg v(sh_out) from=4u to=4.95u
  meas tran top max v(sh_out) from=5u to=10u
  meas tran csa_base avg v(csa_out) from=4u to=4.95u
  meas tran csa_low min v(csa_out) from=5u to=8u
  let csa_level = csa_base + 0.9 * (csa_low - csa_base)
  meas tran csa_cross when v(csa_out)=$&csa_level fall=1 from=5u
  let gain = (top - base) * 1e3 / 4
  let rise = (csa_cross - 5e-6) * 1e9
  echo "gain_{$capacitance}_mv_fc = $&gain"
  echo "rise90_{$capacitance}_ns = $&rise"
  set gain_$capacitance = "$&gain"
end

* gain at 2 and 10 pF against that at 5 pF
let detector_2p = ($gain_2p - $gain_5p) / $gain_5p * 100
let detector_10p = ($gain_10p - $gain_5p) / $gain_5p * 100
echo "detector_pct = $&detector_2p"
echo "detector_pct = $&detector_10p"
.endc
.end
