nespeak pile-up under one discriminator pulse
.param vth_offset=0.02
.param single=2u first=12u spacing=2u read_delay=4u
.include fixture.inc
.include threshold.inc
.include microcontroller.inc

* The microcontroller reads pileup with hold and raises ack read_delay after ready. The pulse
* timer sets pileup up to 3.2 us after ready (ss_cold), so the read waits longer than that.
xmicrocontroller vdd ready ack microcontroller read_delay={read_delay}

* 16 fC alone, then two 8 fC hits spacing apart (20 mV a fC)
* The double comes late enough that the microcontroller's delayed copy of the first ready has
* fallen before the second ready rises, or it would answer that ready at once.
vinj inj_source 0 pwl(0 0 {single} 0 {single + 2n} 320m {first} 320m {first + 2n} 480m
+ {first + spacing} 480m {first + spacing + 2n} 640m)

.include clocked.inc

.control
set wr_singlescale
set wr_vecnames
tran 1n 19.5u 0 20n
wrdata pileup.txt v(xdut.disc) v(xdut.long_pulse) v(ready) v(ack) v(pileup) v(xdut.bleed_en) v(vdd) v(inj_source)
.endc
.end
