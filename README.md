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

## Results

Every figure below comes from one run of `.ci/run` (which calls `make check`, and so `signoff run signoff/nespeak.toml`) on commit 7b10939, with every block simulated from its schematic. No layout is extracted yet and the model is not built. The run ended `SIGNOFF OPEN`: rows marked open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| enc (e- rms) | at most 450 | 325 | 300 | 377 | met |
| enc_stretch (e- rms) | at most 300 | 325 | 300 | 377 | stretch, missed at tt and ff_hot |
| gain at 1, 4, 16 fC (mV/fC) | 34 to 46 | 40.2, 40.0, 40.1 | 36.3, 36.3, 39.3 | 45.4, 45.3, 44.9 | met |
| held_peak, mean and 3 sigma of 20 samples (mV) | -20 to 20 | -21.4 to 29.9 | -61.3 to 56.3 | -1.9 to 29.2 | open |
| droop, bleed off (mV in 20 us) | -2 to 2 | | | -0.025 | met |
| bleed, bleed on (mV in 20 us) | at most 0 | | | -3.27 | met |
| function_typical, function (mV) | 524 to 756 | 641.6 | 621.9 | 727.1 | met |
| ready_small (us) | at most 3 | 2.16 | 1.99 | 2.15 | met |
| ready_large (us) | at most 3 | 1.76 | 1.79 | 1.75 | met |
| clear (us) | at most 1 | 0.28 | 0.25 | 0.28 | met |
| idle_edges | at most 0 | 0 | 0 | 0 | met |
| noise_trigger, mean less 3 sigma of 20 samples (mV) | at least 0 | 3.2 | 0.35 | 1.7 | met |
| power (uW) | at most 140 | 81.2 | | | met |
| stability_csa (deg) | at least 45 | 106.8 | 102.9 | 125.6 | met |
| stability_shaper (deg) | at least 45 | 50.6 | 52.0 | 49.5 | met |
| stability_baseline (deg) | at least 45 | 87.5 | 88.2 | 87.2 | met |
| stability_peak (deg) | at least 45 | 50.5 | 54.3 | 46.6 | met |
| stability_buffer (deg) | at least 45 | 60.9 | 60.3 | 68.1 | met |
| startup (ms) | at most 10 | 1.02 | 1.02 | 1.02 | met |
| held_small_after_large (mV), project row | -20 to 20 | 6.7 | 4.2 | 14.0 | met |
| ready_small_offset, vth raised by 8 mV (us), project row | at most 3 | 2.36 | 2.49 | 2.25 | met |
| shot_noise (ratio), project row | at least 1 | 3.15 | 3.10 | 3.38 | met |
| model_agreement, baseline_shift, linearity | | | | | not built, open |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routing | | | | | not built, open |

That CI run (packages, synthesis, tests and sign-off) took 215 s of wall time on 8 cores, of which the sign-off benches took 206 s.

## Use

The whole channel at the typical corner, with its figures printed:

    make typical

The tests, then every sign-off configuration in `signoff/` on a build made from source:

    make check

`make check` needs `signoff`, the project's sign-off command, which is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The build also needs Yosys with read_slang, ngspice, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`requirements.txt`).

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `peak.spice` and `channel.spice` above them |
| `rtl/` | the sequencer, its Yosys script and the writer of its SPICE netlist |
| `benches/` | the ngspice decks and the stability script |
| `measure/` | the figures that the benches compute outside ngspice, in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the netlist writer and the stability script |
| `doc/` | the design review and notes on design failures |
