* bias, charge amplifier, shaper and baseline holder, with the discriminator as a load
xbias vdd 0 ibias ib_csa ib_shaper ib_baseline ib_peak ib_buffer ib_disc ib_timer bias
* the pulse timer is not in this bench, so its bias output sinks from vdd through 1 MOhm
rtimer_load vdd ib_timer 1meg
xcsa vdd 0 in csa_out ib_csa csa
xshaper vdd 0 csa_out sh_out corr ib_shaper shaper
xbaseline vdd 0 sh_out vbl corr fast ib_baseline baseline
xdisc vdd 0 sh_out vth disc ib_disc discriminator
cw_csa_out csa_out 0 15f
cw_sh_out sh_out 0 40f
vfast fast 0 0
cdisc disc 0 5f
