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
| d_cosim with Icarus cannot step back | when ngspice rejects a step after Icarus has advanced, it prints "Error: time reversal ... in Icarus Shim VPI!" and sign-off voids the run, although the run goes on | the clocked benches no longer run Icarus in d_cosim (next row); the message had voided the recovery run at ss_cold with a 4.5 pF detector, on a copy of commit 61a0dc4 with the reset resistor added, where a 10 ns step limit removed it |
| ngspice 45's Icarus shim for d_cosim runs Icarus in a second thread and hands over with condition variables | one sequencer bench run in a CI run of commit 52abf8a sat with no CPU time for 18 minutes, ngspice and the Icarus thread each waiting for the other, about one run in a few hundred | the clocked benches run the RTL through Verilator (vlnggen), whose shim evaluates the model in ngspice's own thread (Channel bench failures, "d_cosim with Icarus hung") |
| `.if` in a deck that the sign-off tool runs | a `.if (param == 0)` block that worked in plain ngspice left the kit's parameter files undefined (`Undefined parameter [rrdl]`, `[cp1f]`) | benches that need another supply include the shared board (benches/board.inc) and write their own supply lines |
