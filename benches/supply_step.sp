nespeak whole channel against 10 mV steps on vdd, armed and then holding an 8 fC hit
.param vth_offset=0.02
.param supply_step=10m supply_edge=100n armed_up=3u armed_down=6u hit=10u held_up=14u held_down=17u
.param edge=2n fc=20m charge=8

* vdd steps up and down while armed and again while holding; dvdd and the references stay put
vdd vdd 0 dc {vdd} pwl(0 {vdd}
+ {armed_up} {vdd} {armed_up + supply_edge} {vdd + supply_step}
+ {armed_down} {vdd + supply_step} {armed_down + supply_edge} {vdd}
+ {held_up} {vdd} {held_up + supply_edge} {vdd + supply_step}
+ {held_down} {vdd + supply_step} {held_down + supply_edge} {vdd})
vdvdd dvdd 0 {vdd}
vdet vdet vdd 0

.include board.inc
.include threshold.inc

* 8 fC (20 mV on 50 fF is 1 fC)
vinj inj_source 0 pwl(0 0 {hit} 0 {hit + edge} {charge * fc})

* no acknowledge, so ready stays high and the hold stays held to the end of the run
vack ack_source 0 0
rack ack_source ack 100

.include clocked.inc

.control
set wr_singlescale
set wr_vecnames
save v(xdut.disc) v(xdut.sh_out) v(hold) v(ready) v(vdd) v(inj_source)
tran 1n 20u 0 20n
wrdata supply_step.txt v(xdut.disc) v(xdut.sh_out) v(hold) v(ready) v(vdd) v(inj_source)
.endc
.end
