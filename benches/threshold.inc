* threshold reference through 1 kOhm with 100 nF
vvth vth_source 0 {0.65 + vth_offset}
rvth vth_source vth 1k
cvth vth 0 100n
