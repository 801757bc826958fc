nespeak noise-trigger margin
.param vth_offset=0.02
.include fixture.inc
.include front.inc

* vth falls slowly from its nominal level until the discriminator fires
vvth vth_source 0 pwl(0 {0.65 + vth_offset} 2u {0.65 + vth_offset} 82u {0.61 + vth_offset})
rvth vth_source vth 1k

vinj inj_source 0 0
itest 0 in dc 0 ac 1

.include peak_load.inc

.control
set wr_singlescale
set wr_vecnames

* threshold at the settled baseline
tran 10n 82u 0 50n
meas tran vth_nominal avg v(vth) from=0 to=1u
meas tran baseline_rest avg v(sh_out) from=0 to=1u
meas tran reference_rest avg v(vbl) from=0 to=1u
let half = 0.5 * v(vdd)[0]
meas tran vth_fired find v(vth) when v(disc)=$&half rise=1 from=2u

* noise at the discriminator input
noise v(sh_out) itest dec 20 100 100meg
setplot previous
wrdata noise_trigger.txt onoise_spectrum
.endc
.end
