nespeak peak_core alone: one peak held with the bleed off
.param hit=2u tau=0.5u amplitude=0.35 bleed_off=2.2u

vdd vdd 0 {vdd}
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
* the pulse timer is not in this bench, so its bias output sinks from vdd through 1 MOhm
rtimer_load vdd ib_timer 1meg

vref ref_source 0 0.65
rref_source ref_source ref 1k
cref ref 0 100n

* a semi-Gaussian pulse of 0.35 V peaking 1 us after the hit, through 1 kOhm
bin in_source 0 v = 0.65 + {amplitude} * u(time - {hit}) * ((time - {hit}) / {tau})^2 / 4 * exp(2 - (time - {hit}) / {tau})
rin in_source in 1k
cin in 0 100f

vbleed bleed_source 0 pwl(0 {vdd} {bleed_off} {vdd} {bleed_off + 2n} 0)
rbleed bleed_source bleed_en 100
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rreset reset_source hold_reset 100

xcore vdd 0 in hold_int ref bleed_en hold_reset ib_peak peak_core
xbuffer vdd 0 hold_int hold ib_buffer hold_buffer
chold hold 0 10p

.include ../spice/bias.spice
.include ../spice/hold_buffer.spice

.control
tran 10n 25u 0 20n
meas tran held find v(hold_int) at=4u
meas tran later find v(hold_int) at=24u
meas tran peak max v(in) from=2u to=4u
let error_mv = (held - peak) * 1e3
let droop_mv = (later - held) * 1e3
echo "error_mv = $&error_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
