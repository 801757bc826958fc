* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vdet vdet 0 {vdd}

* references, detector and charge injection
.include board.inc
