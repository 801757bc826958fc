# nespeak charge-sensitive hit channel

nespeak is one analog channel for counting and sizing particle hits on a silicon PIN diode. The charge of a hit is integrated, shaped into a 1 us semi-Gaussian pulse and held at its peak without a hold command. A discriminator detects the hit, and a small sequencer raises ready once the peak is held, so that a low-power microcontroller samples the hold pin with its own ADC and acknowledges. The channel is built from the SKY130 PDK's 1.8 V devices (pfet_01v8, nfet_01v8, res_high_po, cap_mim_m3_1) and sky130_fd_sc_hd cells, and draws 99.9 uW (tt, CI run on commit 12a2b1f) from 1.8 V with no hits.

![Read-out of a 16 fC and a 0.75 fC hit](readout.png)

## Functional description

The charge amplifier is a folded cascode with a PMOS input device near 22 uA in weak inversion and a 9 um square cap_mim_m3_1 feedback capacitor. Its reset is a 2 MOhm res_high_po resistor under a PMOS that senses the output, with a ten-to-one MOS current divider that sinks the detector's leakage from the input. The shaper takes the charge through a pole-zero copy of that reset into a charge integrator, then a passive RC pole and a gain stage with its own pole, and its output sh_out rests at the baseline reference vbl. A baseline holder compares sh_out with vbl and integrates a clipped current on 20 pF of cap_mim_m3_1, which sets the shaper's DC level through its correction input. While rst_n is low it runs in a fast mode, so that the baseline settles during the microcontroller's power-up reset.

The peak detector follows sh_out with a one-way charging device onto a 2 pF hold capacitor, so the capacitor holds the highest value that the pulse reached. A bleed current pulls the held value down while the channel is armed (7.9 mV in 20 us at ff_hot), so that leakage can only move it down and the next hit starts from the baseline. The bleed is switched off from detection until the read-out ends. A class-AB buffer drives the hold pin into 10 pF.

The discriminator compares sh_out with the threshold pin vth and its output disc starts the sequencer. The sequencer synchronises disc to the 10 MHz clock, switches the bleed off, waits 12 cycles for the peak to be held and raises ready. The microcontroller reads hold and raises ack. The sequencer then lowers ready, closes the reset switch that returns the hold capacitor to vbl, and re-arms once ack and disc have been low for four cycles.

A second hit before re-arm sets pileup, so that the microcontroller can discard the reading and count the extra hit. A second discriminator edge in wait or ready sets it. A pulse timer sets it as well when disc stays high longer than a lone hit of up to 16 fC keeps it, which happens when a second hit arrives before the first pulse has fallen below the threshold. The timer is a ramp of the same res_high_po and cap_mim_m3_1 as the shaper's time constants, compared with a fixed fraction of the supply, so its delay follows the pulse width over process, supply and temperature.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| in | input | analog | detector anode, charge of a hit flows in |
| hold | output | analog | held peak, drives a static 10 pF (pad and trace) |
| vbl | input | analog | baseline reference, 0.65 V |
| vth | input | analog | discriminator threshold, vbl + 20 mV (0.5 fC) |
| ibias | input | analog | 1 uA bias current into the chip |
| ready | output | digital | held value valid, four-phase handshake with ack |
| pileup | output | digital | a second hit arrived before re-arm |
| ack | input | digital | microcontroller has read hold |
| clk | input | digital | 10 MHz clock |
| rst_n | input | digital | active-low reset, held low for 1 ms after power-up |
| vdd, vss | supply | analog | 1.62 to 1.98 V |
| dvdd, dvss | supply | digital | same voltage as vdd |

## Operating conditions

| Parameter | Value |
|---|---|
| supply vdd and dvdd | 1.62 to 1.98 V, dvdd at the same voltage as vdd |
| temperature | -40 to 85 C |
| bias current into ibias | 1 uA, from a source of at least 100 MOhm |
| vbl | 0.65 V, through 1 kOhm with 100 nF to vss |
| vth | vbl + 20 mV for a 0.5 fC threshold, through 1 kOhm with 100 nF |
| clk | 10 MHz |
| detector | 5 pF, 1 nA leakage, anode on in, cathode at vdd |
| hold load | 10 pF, static |
| ready and pileup loads | 5 pF each |
| rst_n after power-up | low for at least 1 ms |
| input charge | 0.75 to 16 fC for the specified figures |

## Read-out timing

| State | bleed_en | hold_reset | ready | Leaves when |
|---|---|---|---|---|
| reset (rst_n low) | 0 | 1 | 0 | rst_n high, then disc and ack low for 4 cycles |
| idle | 1 | 0 | 0 | synchronised disc rises |
| wait | 0 | 0 | 0 | 12 cycles have passed and ack is low |
| ready | 0 | 0 | 1 | synchronised ack rises |
| clear | 0 | 1 | 0 | at least 4 cycles, and disc and ack low for 4 cycles |

A hit is detected when sh_out crosses vth. The sequencer samples disc through two flops, switches the bleed off, counts 12 clock cycles and raises ready. The microcontroller samples hold and raises ack. ready falls after ack has passed its own two-flop synchroniser, the reset switch returns the hold capacitor to vbl, and the channel re-arms once disc and ack have been low for four cycles.

Figures from the CI run on commit 12a2b1f, on the whole channel with peak_core extracted.

| Parameter | Condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hit to ready, 0.75 fC (us) | channel bench, threshold 0.5 fC, untrimmed | 2.27 | 2.31 | 2.26 |
| hit to ready, 16 fC (us) | | 1.77 | 1.81 | 1.76 |
| ack to ready low (us) | | 0.28 | 0.24 | 0.28 |
| pulse timer delay after disc rises (us) | pileup bench | 3.69 | 4.37 | 3.08 |
| disc pulse of a lone 16 fC hit (us) | pileup bench | 3.08 | 4.04 | 2.32 |
| disc pulse of two 8 fC hits 2 us apart (us) | pileup bench | 4.66 | 5.40 | 4.10 |

The dead time from detection to re-arm is the time to ready, the microcontroller's own read and ack delay, the time to ready low, and then six clock cycles (two of synchroniser, four quiet) after the later of disc and ack has fallen. With the bench's microcontroller, which raises ack 1.5 us after ready and drops it once ready is low, a lone 16 fC hit at tt re-arms about 4.1 us after the hit.

A second rise of disc in wait or ready sets pileup within four clock cycles. A second hit under the same disc pulse sets it through the pulse timer, up to 3.2 us after ready (at ss_cold), so a microcontroller that discards piled-up readings reads pileup no sooner than 3.5 us after ready and before it raises ack. pileup is cleared when the channel re-arms. A lone hit above 16 fC whose disc pulse outlasts the timer also reads as pile-up, and a second hit whose merged pulse ends before the timer trips is not flagged.

## Electrical characteristics

Each figure is the worst of the run at that corner, from the CI run on commit 12a2b1f (`make check`). "Extracted" means that the circuit held peak_core from its extracted layout and every other block from its schematic, "schematic" that it held no peak_core, and "model" that the figure is the Verilog-A model's, with parameters from block simulations at that corner. Mismatch figures are mean and 3 sigma of 20 fixed-seed samples.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Netlist |
|---|---|---|---|---|---|---|
| ENC (e- rms) | 5 pF, 1 nA, .noise | 323.6 | 298.5 | 374.5 | at most 450 (300 stretch) | extracted |
| conversion gain (mV/fC) | 1, 4 and 16 fC | 39.02 to 39.19 | 35.13 to 35.35 | 43.50 to 43.58 | 34 to 46 | extracted |
| nonlinearity (% FS) | best line, 0.8 to 16 fC | 0.050 | 0.024 | 0.078 | 0.5 (stretch) | model |
| held peak less shaper peak (mV) | 0.8 to 16 fC, read at ready, mismatch | -10.2 to 12.2 | -14.1 to 9.6 | -7.6 to 13.7 | -20 to 20 | extracted |
| held 0.75 fC just after 16 fC, less its shaper peak (mV) | whole channel | 1.7 | -0.3 | 2.5 | -20 to 20 | extracted |
| 0.75 and 4 fC 7 us after 16 fC, less the same hit alone (mV) | detector 4.5 to 5.5 pF | -2.26 to -1.10 | -2.97 to -2.37 | -1.15 to -0.51 | -20 to 20 | extracted |
| hold droop, bleed off (mV in 20 us) | 85 C, fast devices | | | -0.33 | -2 to 2 | extracted |
| hold change, bleed on (mV in 20 us) | 85 C, fast devices | | | -7.91 | at most 0 | extracted |
| noise-trigger margin (mV) | threshold less 3 sigma of offsets, 1/s Rice level from .noise, mismatch | 9.6 | 8.0 | 7.7 | at least 0 | extracted |
| discriminator edges without hits | 10 us | 0 | 0 | 0 | 0 | extracted |
| pole-zero tail (% of peak) | 7 to 9.9 us after 0.8 to 16 fC | 0.22 | 0.36 | 0.19 | -1 to 1 | extracted |
| baseline shift (mV) | 20k hits/s of 8 fC | 5.17 | 5.76 | 4.30 | at most 20 | model |
| model error on held peak (share of 3% or 2 mV) | 0.8, 2, 4, 8, 16 fC | 0.32 | 0.20 | 0.46 | at most 1 | model against extracted |
| start-up to baseline within 5 mV (ms) | supply ramp, rst_n low for 1 ms | 1.03 | 1.03 | 1.42 | at most 10 | extracted |
| power (uW) | no hits, clock running | 99.9 | | | at most 140 | extracted |
| phase margin, csa, shaper, baseline (deg) | | 122.7, 52.6, 80.5 | 114.1, 53.9, 82.0 | 117.0, 51.6, 79.7 | at least 45 | schematic |
| phase margin, peak loop, hold buffer (deg) | | 61.1, 55.7 | 55.5, 59.4 | 55.4, 52.3 | at least 45 | extracted, schematic |
| hold buffer slew, rise and fall (V/us) | 10 pF | 2.92, 2.71 | 2.85, 2.66 | 3.14, 2.96 | at least 1.5 | schematic |
| sequencer setup and hold slack (ns) | routed, slow and fast Liberty, 5% derate | 6.766, 0.207 | | | at least 0 | routed |

## Curves

![Shaper output from 0.8 to 16 fC](pulses.png)

![Held peak against charge, on the model](held_peak.png)

![ENC at each corner](enc.png)

![Gain from vdd to sh_out, detector cathode on vdd](supply.png)

The curves were drawn by `doc/plots.py` from the run folder of the CI run of commit 12a2b1f (peak_core extracted, the other blocks from their schematics).

## Layout

![peak_core layout](peak_core.png)

peak_core (the peak-tracking OTA, the charging device, the 2 pF hold capacitor, the switched bleed and the reset switch) is drawn by a klayout.db script from its netlist, with the OTA's pair and mirror placed as ABBA with dummies, its folded sources as ABBABAAB with dummies and the bleed stack interdigitated with its replica. It is 26,487 um2 and passes DRC and LVS. The sequencer, routed by the kit's OpenROAD flow on sky130hd, is 3,425 um2 with 103 cells (1,131 um2 of cells, fill and tap excluded), with no routing or antenna violation. The other blocks are not drawn.

## Changes from the PDFE front end

The channel follows the front end of the PDFE (Wouters et al., "PDFE: A Particle Detector Front-End ASIC", sections III.A to III.E) and changes it where the detector, the supply and the microcontroller differ.

| PDFE | nespeak | Reason |
|---|---|---|
| 100 pF detector | 5 pF detector | the instrument uses a small PIN diode, so the series noise term falls with the total input capacitance (about 7 pF against 100 pF) and the input device can shrink |
| input PMOS of W/L 10000 at 1.8 mA | weak-inversion PMOS near 22 uA | at 5 pF the noise target is met with about 1% of the current, which keeps the channel under 140 uW |
| 8-bit subranging ADC after the peak detector | none, the hold pin drives the microcontroller's ADC | the microcontroller samples the held peak, so the on-chip ADC, its clocking and its 20 mW are dropped |
| 100 nF external restorer capacitor | 20 pF of cap_mim_m3_1 in a slower, clipped current-division loop | no external part, because the loop's transconductance is divided down so that 20 pF gives a crossover near 400 Hz |
| 5 V, 0.7 um CMOS | 1.8 V SKY130 | the kit's 1.8 V devices, with the shaper's swing and the discriminator's input pair sized for 1.62 V at -40 C |
| 30 mV/fC, 0.1 pC full scale | 40 mV/fC, 16 fC full scale | full scale fits under 1.62 V above a 0.65 V baseline |
| Gm-C shaper | active-RC shaper | three gm-C shapers missed rows at 1.62 V and -40 C (see design limits) |
| event read after a predefined time | pileup flag from a second edge or from a pulse timer | the microcontroller discards piled-up readings |

## Detector capacitance and supply

The detector's cathode must go to vdd: the input PMOS's source is on vdd, so in follows vdd, and a detector returned to vdd carries no charge when the supply moves. The figures below come from the CI run of commit 12a2b1f (benches gain_detector and supply_ac, peak_core extracted), for a 4 fC hit. The ENC at 5 pF is that run's noise bench at tt; at 2, 10 and 20 pF it comes from copies of that bench's deck with only the detector's capacitance changed, run with ngspice and measured by `python3 -m measure noise` (not in CI, and not run at ss_cold or ff_hot).

| Detector | Gain, tt / ss_cold / ff_hot (mV/fC) | csa_out to 90% of its step, tt / ss_cold / ff_hot (ns) | ENC at tt (e- rms) |
|---|---|---|---|
| 2 pF | 42.28 / 37.01 / 48.67 | 352 / 261 / 407 | 234.7 |
| 5 pF | 39.01 / 35.26 / 43.50 | 555 / 435 / 611 | 323.6 |
| 10 pF | 34.42 / 32.43 / 36.85 | 799 / 655 / 843 | 487.9 |
| 20 pF | 27.90 / 27.81 / 28.39 | 1191 / 1006 / 1234 | 813.1 |

The gain is specified at 5 pF. It falls with the detector's capacitance because the pole-zero network's 1.34 pF loads the charge amplifier's output, so the rise is slow and the shaper loses part of it. The gain from vdd to sh_out reaches 25.9, 25.5 and 26.5 dB between 1 kHz and 10 MHz at tt, ss_cold and ff_hot, and a 10 mV step on vdd raises a false hit (bench supply_step). At 26 dB, 1 mV of supply in the shaper's band is 20 mV at sh_out, the threshold's height, so the supply must stay well under 1 mV there. One millisecond after a 10 mV step the baseline is back within 1.1 mV. Both limits stand open in the attempt records "Gain against detector capacitance" and "Supply rejection".

## Design limits

- The shaper is active RC, where the specification names a CR-RC2 gm-C shaper. Three gm-C shapers were built and missed rows: the first two the ENC (424 to 562 e-), the third the shot-noise check at ss_cold and ff_hot and the peaking time at ss_cold, with 12 to 62% more trigger noise. The record is the attempts document "gm-C shaper".
- The ENC misses the 300 e- stretch figure at tt and ff_hot.
- The held-peak figures are for a static load. A sampling capacitor switched onto hold is charged through the buffer's 13 kOhm isolation resistor, and a discharged 5 pF one through 1 kOhm is far from settled after 0.5 us, so the ADC must sample long enough for the pin to settle.
- The held peak stays at least 6.2 mV inside its 20 mV limit on 200 mismatch samples at each corner: -8.22 to 13.13 mV at ff_hot (`make mismatch` on commit 12a2b1f), and -10.31 to 11.29 mV at tt and -13.83 to 7.66 mV at ss_cold (the same 200 samples run at those corners on the netlists of commit 6c92bb7, which the peak bench ran at a 10 ns largest step).
- The charge amplifier's reset resistor (2 MOhm of res_high_po) sets about 0.4 of the reset's resistance, and the sensing PMOS sets the rest.
- Only peak_core is drawn and extracted. The other blocks carry estimated wire loads.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the noise-trigger rate is a Rice-formula estimate from .noise, and the sequencer's clock is not in the noise figures.
- The clocked benches run the sequencer's RTL through Verilator, with no clock-to-q delay. The gate netlist runs as kit cells in the power bench and in Icarus in the reset test, and its timing is the flow's.
- The pile-up flag misses a second hit whose merged pulse ends before the pulse timer trips, and reads a lone hit above 16 fC as pile-up when its pulse outlasts the timer.
- The model's bleed current is the droop just after the bleed turns on (0.19 nA at tt), below the settled bleed of the transistors, and its peak-detector lag sits on its lower bound.
- The corners are tt, ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). The crossings of supply, temperature and passives were run outside CI for each block's shortest bench (the document "Crossings").
- Mismatch samples were run at the three corners only, for held_peak and the trigger margin.
