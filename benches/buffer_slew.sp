nespeak hold buffer slew into the pin load
.param low=0.65 high=1.35
.param settle=4u rise_at=5u fall_at=10u edge=2n
.csparam low={low} high={high} settle={settle} rise_at={rise_at}

* bias, with the unused outputs parked at 0.9 V
vdd vdd 0 {vdd}
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
vpark park 0 0.9
rpark_csa ib_csa park 1k
rpark_shaper ib_shaper park 1k
rpark_baseline ib_baseline park 1k
rpark_peak ib_peak park 1k
rpark_disc ib_disc park 1k
rpark_timer ib_timer park 1k

* input step, 20 ns from 10k into 2 pF as at hold_int
vin in_source 0 pwl(0 {low} {rise_at} {low} {rise_at + edge} {high} {fall_at} {high} {fall_at + edge} {low})
rin in_source in 10k
cin in 0 2p

* buffer on its own supply, so that its idle current can be read
vbuffer vdd_buffer 0 {vdd}
xbuffer vdd_buffer 0 in hold ib_buffer hold_buffer
chold hold 0 10p

.control
tran 2n 15u 0 5n
let step = high - low
meas tran idle_a avg i(vbuffer) from=$&settle to=$&rise_at
let low_mark = low + 0.2 * step
let high_mark = low + 0.8 * step
meas tran rise_from when v(hold)=$&low_mark rise=1
meas tran rise_to when v(hold)=$&high_mark rise=1
meas tran fall_from when v(hold)=$&high_mark fall=1
meas tran fall_to when v(hold)=$&low_mark fall=1
let rise_v_us = 0.6 * step / (rise_to - rise_from) / 1e6
let fall_v_us = 0.6 * step / (fall_to - fall_from) / 1e6
let idle_ua = -idle_a * 1e6
echo "rise_v_us = $&rise_v_us"
echo "fall_v_us = $&fall_v_us"
echo "idle_ua = $&idle_ua"
.endc
.end
