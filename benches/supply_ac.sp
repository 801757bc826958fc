nespeak supply gain from vdd to sh_out, detector cathode on vdd
.param vth_offset=0.02

* supply with an ac source, the detector's cathode on it through 0 V
vdd vdd 0 dc {vdd} ac 1
vdet vdet vdd 0

.include board.inc
.include front.inc
.include threshold.inc
vinj inj_source 0 0
.include peak_load.inc

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10meg
meas ac gain_db max vdb(sh_out)
meas ac csa_out_db max vdb(csa_out)
meas ac csa_out_300khz_db find vdb(csa_out) at=300k
wrdata supply_ac.txt vdb(sh_out) vdb(csa_out)
.endc
.end
