# nespeak

nespeak is a charge-sensitive particle-hit channel on SKY130 for a low-power microcontroller. It takes the charge of a hit on a 5 pF silicon PIN diode with 1 nA of leakage, shapes it into a 1 us semi-Gaussian pulse, holds the pulse's peak without a hold command, and raises ready so that the microcontroller samples the held voltage with its own ADC. It carries the PDFE front end (Wouters et al., "PDFE: A Particle Detector Front-End ASIC") from 5 V and 0.7 um CMOS to the kit's 1.8 V devices.

```
 detector           in  +-----+ csa_out +--------+ sh_out  +-----------+ hold_int +-------------+
 5 pF, 1 nA  ---------->| csa |-------->| shaper |----+--->| peak_core |--------->| hold_buffer |---> hold
 anode on in            +-----+         +--------+    |    +-----------+          +-------------+
                                            ^ corr    |       ^ bleed_en ^ hold_reset
                                            |         |       |          |
                              vbl --->+----------+    |    +-----------------+<--- clk, rst_n, ack
                     rst_n -> fast -->| baseline |<---+    |    sequencer    |---> ready, pileup
                                      +----------+    |    +-----------------+
                                                      |             ^ disc
                                              vth --->+----->+---------------+
                                                             | discriminator |
                                                             +---------------+
      ibias ---> bias ---> one bias current for each block
```

A pulse timer beside the discriminator raises long_pulse when disc stays high longer than a lone hit of up to 16 fC keeps it, so that the sequencer also flags a second hit that arrives before the first pulse has fallen below the threshold. The channel's Verilog-A model (`model/`) takes its parameters from block simulations at each corner and carries the rate, linearity and sequencer benches.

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

## Results

Every figure below comes from one run of `.ci/run` (which calls `make check`, and so `signoff run` on `signoff/nespeak.toml` and `signoff/peak_core.toml`) on commit 12a2b1f, in a fresh clone with an empty HOME. Every bench that instantiates peak_core simulates it from its extracted layout (Magic, capacitance only), and every other block from its schematic. In the table, "extracted core" marks such a figure, "schematic" a figure with no peak_core in its circuit, and "model" a figure of the Verilog-A model, whose parameters that run extracted from block simulations with peak_core extracted. `signoff/nespeak.toml` ended `SIGNOFF OPEN`, open only on the four rows marked unmet, which stand in `signoff/pending` with their recorded attempts, and `signoff/peak_core.toml` ended `SIGNOFF PASS`. The other item of `signoff/pending`, `shaper_gm_c`, is the specification's gm-C shaper, which three recorded attempts missed. The stretch row enc_stretch is missed at tt and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| enc (e- rms) | at most 450 | 323.6 | 298.5 | 374.5 | extracted core |
| enc_stretch (e- rms), stretch | at most 300 | 323.6 | 298.5 | 374.5 | extracted core, missed at tt and ff_hot |
| gain at 1, 4, 16 fC (mV/fC) | 34 to 46 | 39.19, 39.02, 39.09 | 35.35, 35.25, 35.13 | 43.55, 43.50, 43.58 | extracted core |
| held_peak, mean and 3 sigma of 20 samples (mV) | -20 to 20 | -10.2 to 12.2 | -14.1 to 9.6 | -7.6 to 13.7 | extracted core |
| droop, bleed off (mV in 20 us) | -2 to 2 |  |  | -0.33 | extracted core |
| bleed, bleed on (mV in 20 us) | at most 0 |  |  | -7.91 | extracted core |
| function_typical, function (mV) | 524 to 756 | 624.2 | 558.6 | 697.8 | extracted core |
| ready_small (us) | at most 3 | 2.27 | 2.31 | 2.26 | extracted core |
| ready_large (us) | at most 3 | 1.77 | 1.81 | 1.76 | extracted core |
| clear (us) | at most 1 | 0.28 | 0.24 | 0.28 | extracted core |
| idle_edges | at most 0 | 0 | 0 | 0 | extracted core |
| noise_trigger, mean less 3 sigma of 20 samples (mV) | at least 0 | 9.6 | 8.0 | 7.7 | extracted core |
| power (uW) | at most 140 | 99.9 |  |  | extracted core |
| stability_csa (deg) | at least 45 | 122.7 | 114.1 | 117.0 | schematic |
| stability_shaper (deg) | at least 45 | 52.6 | 53.9 | 51.6 | schematic |
| stability_baseline (deg) | at least 45 | 80.5 | 82.0 | 79.7 | schematic |
| stability_peak (deg) | at least 45 | 61.1 | 55.5 | 55.4 | extracted core |
| stability_buffer (deg) | at least 45 | 55.7 | 59.4 | 52.3 | schematic |
| startup (ms) | at most 10 | 1.03 | 1.03 | 1.42 | extracted core |
| model_agreement (ratio) | at most 1 | 0.32 | 0.20 | 0.46 | model against extracted core |
| baseline_shift (mV) | at most 20 | 5.17 | 5.76 | 4.30 | model |
| linearity (% FS), stretch | at most 0.5 | 0.050 | 0.024 | 0.078 | model |
| logic_bench (failures) | at most 0 | 0 |  |  | RTL in d_cosim around the model |
| logic_reset (outputs) | at most 0 | 0 |  |  | RTL in Icarus |
| flow_setup, flow_hold (ns) | at least 0 | 6.766, 0.207 |  |  | routed, slow and fast Liberty, 5% derate |
| flow_routing (violations) | at most 0 | 0 |  |  | routed |
| held_small_after_large (mV), project row | -20 to 20 | 1.7 | -0.3 | 2.5 | extracted core |
| ready_small_offset, vth raised by 6 mV (us), project row | at most 3 | 2.37 | 2.31 | 2.26 | extracted core |
| shot_noise (ratio), project row | at least 1 | 3.13 | 2.93 | 3.27 | extracted core |
| tail, 7 to 9.9 us after 0.8 to 16 fC (%), project row | -1 to 1 | 0.22 | 0.36 | 0.19 | extracted core |
| startup_csa_out, startup_corr (mV), project rows | -5 to 5 | within 0.003 | within 0.001 | within 0.004 | extracted core |
| recovery, 0.75 and 4 fC after 16 fC, detector 4.5 to 5.5 pF (mV), project row | -20 to 20 | -2.26 to -1.10 | -2.97 to -2.37 | -1.15 to -0.51 | extracted core |
| power_armed (V), project row | at least 1.6 | 1.8 |  |  | extracted core |
| buffer_slew_rise, buffer_slew_fall (V/us), project rows | at least 1.5 | 2.92, 2.71 | 2.85, 2.66 | 3.14, 2.96 | schematic |
| buffer_idle (uA), project row | at most 6 | 5.41 | 5.82 | 5.31 | schematic |
| pileup_single, pileup_double, pileup_clear (flags), project rows | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | extracted core |
| logic_reset_values (errors), logic_reset_gates (outputs), project rows | 0, 0 | 0, 0 |  |  | RTL and gate netlist in Icarus |
| core_droop, peak_core alone (mV in 20 us), project row | -2 to 2 | -0.041 | -0.029 | -0.069 | extracted core |
| gain_detector, 2 and 10 pF against 5 pF (%), project row | -3 to 3 | +8.39, -11.78 | +4.98, -8.01 | +11.90, -15.27 | extracted core, unmet |
| stability_csa_detector, 2, 5 and 10 pF (deg), project row | at least 45 | 99.3, 122.7, 86.3 | 104.9, 114.1, 83.4 | 95.4, 117.0, 88.7 | schematic |
| supply_gain, vdd to sh_out, 1 kHz to 10 MHz (dB), project row | at most 0 | 25.87 | 25.48 | 26.45 | extracted core, unmet |
| supply_edges, 10 mV steps while armed (edges), project row | at most 0 | 1 | 1 | 1 | extracted core, unmet |
| supply_hold, 10 mV steps while held (mV), project row | -1 to 1 | no value | no value | no value | extracted core, unmet: the false ready comes first |
| supply_baseline, 1 ms after a 10 mV step (mV), project row | -2 to 2 | 1.07 | 0.44 | 0.89 | extracted core |

The planted faults were all caught: the half-size csa feedback capacitor by model_agreement and the pileup flag kept through re-arm by logic_bench (`signoff/nespeak.toml`), and the missing gate contacts by LVS and the bleed switched by the wrong phase by core_droop (`signoff/peak_core.toml`). The drawn peak_core is 26,487 um2, and the sequencer routed by the flow is 3,425 um2 with 103 cells (1,131 um2 of cells, fill and tap cells excluded). That CI run took 545 s of wall time and 61 minutes 21 s of user time on 8 cores. The benches' own runs (from their run folders) took about 57 CPU-minutes, of which recovery took 11.0 (18 runs), the peak bench 10.9 (60 runs), trigger 9.3 (60 runs), linearity 3.2, the model bench 3.1, power 2.9, channel 2.6, rate 2.5, the flow 1.9 and pileup 1.7, and every other bench less than 1.5 minutes. The crossings of supply, temperature and passives are in the document "Crossings" in `doc/`, and the datasheet in `doc/`.

## Layout

peak_core (the peak-tracking OTA, the charging device, the hold capacitor, the switched bleed and the reset switch) is drawn by `layout/peak_core.py`, a klayout.db script that takes sizes and nets from `spice/peak_core.spice` and writes `build/layout/peak_core.gds`. The nmos row lies below a wiring channel and the pmos row above it. The OTA's input pair and its mirror are placed as ABBA with a dummy at each end, its folded sources as ABBABAAB with a dummy at each end, its tail on both sides of the bias sink, and its cascodes as ABBA. The bleed stack and its replica are interdigitated. The reset switch and the bleed stack with its replica sit inside a p-tap ring above the hold capacitor, and the charging device inside an n-tap ring. The other blocks are simulated from their schematics with estimated wire loads.

![peak_core layout](doc/peak_core.png)

`make doc/peak_core.png` draws the picture from the GDS with KLayout.

## Use

The whole channel at the typical corner, with its figures printed:

    make typical

The tests, then every sign-off configuration in `signoff/` on a build made from source:

    make check

The sequencer through the stock OpenROAD-flow-scripts flow on sky130hd, from `rtl/sequencer.sv` (read by read_slang) to a routed layout in `build/flow`, with its worst setup and hold slack at the slow and fast corners, its DRC and antenna violations, its area and its cell count:

    make flow

Each block's shortest bench at the crossings of supply, temperature and passives, outside CI (the document "Crossings" in `doc/` has the last run):

    make crossings

held_peak at ff_hot on 200 fixed-seed mismatch samples (the row held_peak_200 of `benches/mismatch.toml`, which includes `signoff/nespeak.toml`), outside CI because it takes about 35 CPU-minutes (`JOBS=` sets the parallel runs, 2 by default):

    make mismatch

Its run on commit 12a2b1f met the row: -8.22 to 13.13 mV (mean 2.45 mV, sigma 3.56 mV, limit 20 mV), in 6 min 9 s of wall time and 35 min 40 s of user time with `JOBS=6` on 8 cores. On the netlists of commit 85461cd, before the peak detector's overshoot and offsets were cut, it had missed the row at 20.39 mV.

The datasheet's curves, from the run folder that `make check` leaves (`RUN=` names another folder):

    make plots

`make check` needs `signoff`, the project's sign-off command, which is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The build also needs Yosys with read_slang, Icarus Verilog (the reset test), Verilator (the clocked benches run the sequencer's RTL in ngspice's d_cosim through vlnggen), ngspice with XSPICE, OpenVAF (the channel model), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest, matplotlib and the klayout module (`requirements.txt`).

The results below were made with signoff 1.6c, ngspice 45, Yosys 0.69 with read_slang, Icarus Verilog 13.0, Verilator 5.046, OpenVAF-reloaded (as installed, it prints no version), OpenROAD 26Q2 with the OpenROAD-flow-scripts installed in `$FLOW_HOME`, Magic 8.3.629 and Netgen 1.5.321 (which signoff runs for DRC, LVS and extraction), KLayout 0.30.12 (Python module) and the sky130A PDK of open_pdks 1.0.493.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `peak.spice` and `channel.spice` above them, and the last gm-C shaper that was tried |
| `rtl/` | the sequencer, its Yosys script, the writer of its SPICE netlist, and its d_cosim wrapper and port vectors |
| `model/` | the channel's Verilog-A model, its parameter extraction and the decks that the model benches share |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints, report script and runner |
| `layout/` | the peak_core layout script and the picture writer |
| `benches/` | the ngspice decks, the stability, model, rate, linearity and sequencer scripts, the sequencer's reset testbench and the crossing corners |
| `measure/` | the figures that the benches compute outside ngspice, in Python |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the fits, the netlist writer, the stability, sequencer and flow scripts, and the planted faults |
| `doc/` | the datasheet and its curves, the model, the design review, design failures, attempts at rows still open, the crossings and kit hazards |
