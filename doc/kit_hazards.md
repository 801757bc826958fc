# Kit and simulator hazards

These are the behaviours of the sky130A models and of ngspice that the blocks were designed around. Each entry names the failure note that measured it.

| Hazard | Effect | What the blocks do |
|---|---|---|
| nfet_01v8 at w=0.42 l=20 and pfet_01v8 at w=1 l=20 have a negative Pclm at ss | singular operating point at ss_cold once the model check is off | lengths of 15 um or less in narrow devices (Peak detector failures) |
| binning of a multi-finger device follows `ngbehavior=hsa` | with hsa a device is binned by its finger width, without it by its total width, so a ten-finger diode carried 2.9 nA instead of 10.6 nA | current ratios are made of repeated single-finger units (Charge amplifier failures) |
| cap_mim_m3_1 adds a width offset on each side | a 25.5 um square against a 9 um square gave a ratio of 7.76 to 7.97 over the cap corners, not 8 | capacitance ratios are made of equal units (Shaper failures) |
| pfet_01v8 white noise in weak inversion | about 1.45 times 2qI/gm^2 | the input device carries about 22 uA |
| ngspice sources are noiseless | the 1 nA leakage loses its 2qI shot noise in .noise | the detector is a diode with a 1 nA saturation current in every bench |
| pfet_01v8 threshold near 1.1 V at ss_cold | a pmos mirror load starves an nmos pair above about 1 V of input | the peak and buffer OTAs are folded cascodes (Peak detector failures) |
| res_xhigh_po in ngspice | loses its temperature coefficient and can give a false operating point | only res_high_po is used |
| a failed `.meas` keeps its old value | a stale figure | every measure that a figure rests on is checked, and figures computed outside ngspice fail on a missing event |
| d_cosim with Icarus cannot step back | when ngspice rejects a step after Icarus has advanced, it prints "Error: time reversal ... in Icarus Shim VPI!" and sign-off voids the run, although the run goes on | the recovery bench caps the step at 10 ns, under which the run at ss_cold with a 4.5 pF detector no longer printed it (Charge amplifier failures, "Reset without a res_high_po resistor") |
