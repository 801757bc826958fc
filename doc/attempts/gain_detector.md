# Gain against detector capacitance

The row gain_detector asks that the gain with the detector at 2 pF and at 10 pF stay within 3% of the gain at 5 pF, at tt, ss_cold and ff_hot. On the channel of this commit it is missed: +8.38 and -11.78% at tt, +4.98 and -8.01% at ss_cold, +11.90 and -15.27% at ff_hot (`signoff sim signoff/nespeak.toml gain_detector --corner C`). The cause is the 1.34 pF of the eight pole-zero units on the csa's output node: the closed loop takes 352, 555 and 799 ns to reach 90% of its step at 2, 5 and 10 pF (tt), and the shaper reads a share of that rise as ballistic deficit.

## Attempt 1: a follower ahead of the pole-zero network, not landed

### Design

Run in a working copy of this commit, not committed to it.

- The csa exports its reset mirror gate as a port, and the shaper's eight pole-zero output units sit on it. The shaper's own copy of the reset (its sense pmos, resistor and ten diode units) goes, and with it the 40 um sense gate on the csa's output.
- The shaper gains an input buffer: a low-threshold pmos follower (sky130_fd_pr__pfet_01v8_lvt, w=20 l=1 nf=2) in its own n-well with its body on its source, fed 2 uA from a pmos mirror of the shaper's bias. The pole-zero capacitors hang from the follower's source. An nmos follower, in a p-well over deep n-well with its body on its source, was tried first: it ran at tt (its figures are not in the table) but starved at ss_cold, where csa_out rests at 0.67 V, and the gain there fell to 23.2 mV/fC. A standard-threshold pmos follower would need about 1.1 V over csa_out at tt (the shaper's bias diode alone sits 1.09 V below vdd) and has no room. The low-threshold pmos sits 0.44, 0.66 and 0.25 V over csa_out at tt, ss_cold and ff_hot and leaves its source 0.29 to 0.35 V, against a saturation voltage of 0.09 to 0.12 V (.op in the gain_detector deck).
- In a second step the mirror's gate was filtered through 2 MOhm and about 3.5 pF to vdd, and a second passive pole (150 kOhm, 0.67 pF) was put ahead of the gain stage. A follower of w=40 l=2 nf=4 was tried after that and left the ratio of the follower's output step to the csa's within 0.4% of that of w=20 l=1 at every corner (scratch deck on the gain_detector run), so it was not kept.
- The gain return divider was lengthened by 14% (l=2057 and 2962) to bring the gain back towards 40 mV/fC.

### Figures

Each from `signoff sim signoff/nespeak.toml BENCH --corner C` on the schematic, with the follower of w=20 l=1. The gain and enc benches were not run at tt on the follower alone.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_detector, follower alone (%) | -0.61, +0.16 | -0.40, +0.16 | -1.22, +0.34 |
| csa_out time to 90%, 2, 5, 10, 20 pF (ns) | 35, 71, 137, 258 | 30, 57, 108, 202 | 39, 82, 158, 297 |
| gain, follower alone (mV/fC) | 40.81 (4 fC at 5 pF, gain_detector) | 35.19 to 35.49 (1, 4, 16 fC, gain) | 47.81 to 47.90 (1, 4, 16 fC, gain) |
| enc, follower alone, source gate unfiltered (e-) | not run | 312.0 | 411.5 |
| enc, source gate filtered, a second 150 kOhm and 0.67 pF pole ahead of the gain stage (e-) | 326.8 | 300.1 | 380.0 |
| gain at 1, 4, 16 fC, the same (mV/fC) | 35.08 to 35.24 | 30.14 to 30.36 | 41.24 to 41.40 |
| gain_detector, the same (%) | -0.48, +0.13 | -0.33, +0.15 | -0.97, +0.29 |

The follower meets gain_detector with margin at the three corners, but it leaves two locked budgets.

- Gain spread. With the ballistic deficit gone the gain follows the feedback capacitor's absolute value: the MIM unit of Cf is 167.4, 190.6 and 145.9 fF at tt, ss_cold and ff_hot, a ratio of 1.306 between the two corners alone. The whole gain spread came to 47.90 / 35.19 = 1.361 with the follower alone and 41.40 / 30.14 = 1.374 with the second pole, against 46 / 34 = 1.353, so no single trim centres it. The slow csa of this commit hid that spread: the README gives 43.58 and 35.12 mV/fC at ff_hot and ss_cold (1.241), from the CI run of commit 9f56f28 on the extracted core, most likely because its ballistic deficit is largest at ff_hot, where it is slowest.
- ENC at ff_hot. The csa no longer filters its own series noise. Per-device .noise at ff_hot (the noise bench's deck with the follower alone, integrated at sh_out) put the input device at 2.00 mV rms against 1.72 mV on this commit while the gain rose by 10%, and added the shaper's bias mirror, its diode and the follower's source, about 11% of the noise power, which the filtered source gate removes. The second pole brought ff_hot to 380.0 e-, still over 375.

The figure the next attempt needs is a gain that does not follow the absolute value of one capacitor by more than the window allows, with the ENC at ff_hot back under 375 e-. Neither was reached in this attempt, so gain_detector stays in the pending list.

## Attempt 2: the pole-zero outputs on the csa's reset gate, four units and a 30 uA input branch

### Design

Commit 8bdc903 on branch gain_attempts.

- The csa's reset mirror gate became its port reset, and the shaper took it as a port. The shaper's pole-zero output units sit on it, and its own copy of the reset (xzero_resistor, xzero_sense and the ten xzero_diode units) went, with it the 40 um sense gate on csa_out. The instances in spice/channel.spice, benches/front.inc, benches/startup.sp and benches/stability.py were given the new net csa_reset.
- The pole-zero capacitor went from eight Cf units to four, and the output units from eight to four. C1 (xintegrator_cap) went from 11.6 to 8.15 um square, half its capacitance, and R1 (xintegrator_resistor) from l=1640 to l=3280, so that the charge gain 4 Cf / C1 and R1 C1 stayed. The integrator's input pair was kept at 80 um2, because its gate (about 0.32 pF) stayed below the 0.67 pF of the four units.
- The csa's fold sink (xfold_sink) went from w=46 to w=64 (32 sink units) and its resistor from w=5.73 to w=7.97 (7.8 kOhm, 0.25 V), which raised the input branch from 21.1 to 30.1 uA at ss_cold and to 31.8 uA at tt (.op of the gain_detector deck). Every csa device kept its drain-source voltage above its saturation voltage at ss_cold, except two devices that are the same on the parent commit: the pmos cascode gate's sink xpcascode_sink (0.016 V against 0.10 V, both versions) and the load xload (0.060 V against 0.051 V).
- The gain return divider went from l=1806 and 2600 to l=2426 and 3492 (1.33 MOhm), which put the geometric mean of the gains at ss_cold and ff_hot at 39.6 mV/fC.

### Figures

Each from `signoff sim signoff/nespeak.toml BENCH --corner tt,ss_cold,ff_hot` on the schematic of commit 8bdc903 (power and startup at tt only).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_detector, 2 and 10 pF (%) | +3.20, -5.49 | +1.96, -3.55 | +4.53, -7.48 |
| csa_out time to 90%, 2, 5, 10 pF (ns) | 46, 230, 444 | 37, 94, 314 | 55, 295, 526 |
| gain at 1, 4, 16 fC (mV/fC) | 39.48 to 39.74 | 34.36 to 34.71 | 45.47 to 45.58 |
| tail (%) | -0.04 | 0.17 | -0.10 |
| enc (e-) | 311.9 | 284.0 | 363.7 |
| stability: csa, shaper, baseline, peak, buffer (deg) | 87.0, 50.0, 83.0, 61.2, 54.0 | 84.9, 52.5, 83.3, 61.5, 50.3 | 88.3, 47.4, 87.6, 53.7, 51.9 |
| stability_detector, csa at 2, 5, 10 pF (deg) | 76.8 to 101.7 | 75.0 to 99.7 | 78.5 to 102.1 |
| power (uW) | 111.67 | | |
| startup (ms), csa_out and corr offsets (mV) | 1.026, -0.001, -0.001 | | |

Every budget of the stage was met (ENC at most 375 e-, gain inside 34 to 46 mV/fC with a spread of 45.58 / 34.36 = 1.327, power under 115 uW, every loop above 45 deg), but gain_detector was missed at every corner, by about half of the parent commit's figures.

### Cause of what remained

The rise of csa_out at 5 and 10 pF was not that of a single pole. In a scratch copy of the gain_detector deck at tt on this commit, with the four pole-zero capacitors returned to vss instead of the summing node, csa_out reached 90% in 85, 166 and 293 ns at 2, 5 and 10 pF, against 46, 230 and 444 ns with the summing node. The summing node is a virtual ground only up to the integrator's loop bandwidth. Above it the integrator looks like a resistance of about 1 / (C1 w_t), where w_t is the integrator op-amp's unity-gain frequency, so csa_out drives N Cf in series with that resistance. The csa's mid-band loop gain is then its gm times that resistance, a few hundred, and part of the hit's charge stays on the detector until N Cf has charged through the resistance, which took several hundred ns. The share left behind grows with the detector capacitance, which is what gain_detector measures. More csa current shrinks it, but with 30 uA the power was near its budget.

The next attempt needed a smaller N Cf on csa_out, or a summing node that stays high-ohmic for longer, at a cost in ENC that the 375 e- budget could take.

## Attempt 3: two pole-zero units and a slow integrator, its targets met, not kept

### Design

Commit 41412a3 on branch gain_attempts, on top of attempt 2. Its netlists are the ones committed on the branch.

- The pole-zero capacitor went from four Cf units to two, and the output units on the reset gate from four to two. C1 went to 5.75 um square (70 fF, a quarter of the parent commit's) and R1 to l=6560 (6 MOhm), so the charge gain 2 Cf / C1 and R1 C1 stayed.
- The integrator's Miller capacitor went from 0.5 pF (16 um square) to 1.5 pF (27.7 um square). A slower integrator keeps the summing node high-ohmic for longer, so the csa's mid-band loop gain is higher and less charge waits on the detector.
- A 100 kOhm res_high_po resistor (xintegrator_miller_resistor, l=110) was put in series with the Miller capacitor, which moved its zero into the left half plane.
- The integrator's tail went from four units (1.38 uA at tt, .op) to six (2.97 uA), and its input pair from w=40 to w=20 (l=2, 40 um2 a device). The output sink went from three units to four (2.05 uA), because with 1.5 pF the falling edge slewed on 1.5 uA.
- The csa's fold sink went to w=128 l=1 nf=8, twice the unit density, for its flicker noise. Its resistor went to w=7.0 (8.9 kOhm, 0.29 V), which sets the input branch at 28.8, 30.8 and 32.8 uA at ss_cold, tt and ff_hot (.op of the gain_detector deck).
- The gain return divider went to l=1769 and 2307 (0.93 MOhm at 0.57 vdd). Its Thevenin level was lowered from 0.59 vdd so that corr stays where attempt 2 left it (0.549, 0.638 and 0.363 V at tt, ss_cold and ff_hot, against 0.544, 0.656 and 0.342 V, .op of the gain_detector deck). At 0.59 vdd corr sat at 0.765, 0.825 and 0.649 V, and sh_out rested 2.3 to 2.8 mV lower at the three corners (gain bench), through the baseline holder's offset that follows corr.

At ss_cold every device of the csa and the shaper kept its drain-source voltage above its saturation voltage, except the two csa devices named in attempt 2, which are unchanged from the parent commit. The integrator tail is the closest of the new devices (0.162 V against 0.114 V).

### Figures

Each from `signoff sim signoff/nespeak.toml BENCH --corner tt,ss_cold,ff_hot` on the schematic of commit 41412a3 (power and startup at tt only).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_detector, 2 and 10 pF (%) | +0.68, -1.37 | +0.44, -0.88 | +1.04, -2.07 |
| csa_out time to 90%, 2, 5, 10 pF (ns) | 41, 86, 161 | 36, 74, 132 | 44, 93, 178 |
| gain at 1, 4, 16 fC (mV/fC) | 39.41 to 39.55 | 34.62 to 34.92 | 44.71 to 45.06 |
| tail (%) | -0.17 | 0.39 | -0.10 |
| enc (e-) | 314.8 | 310.5 | 348.0 |
| shot_noise ratio | 3.26 | 3.12 | 3.30 |
| stability: csa, shaper, baseline, peak, buffer (deg) | 84.0, 53.3, 82.8, 61.2, 54.0 | 83.7, 54.3, 83.7, 61.5, 50.3 | 83.9, 52.6, 86.3, 53.7, 51.9 |
| shaper integrator and gain stage loops (deg) | 67.3, 53.3 | 79.8, 54.3 | 56.0, 52.6 |
| stability_detector, csa at 2, 5, 10 pF (deg) | 77.0 to 88.6 | 77.3 to 88.0 | 76.4 to 88.9 |
| power (uW) | 112.92 | | |
| startup (ms), csa_out and corr offsets (mV) | 1.026, -0.003, -0.001 | | |

Every target of this attempt was met: gain_detector within 3% at the three corners, ENC at most 375 e-, the gain inside 34 to 46 mV/fC (spread 45.06 / 34.62 = 1.302) with a geometric mean of 39.5 mV/fC over ss_cold and ff_hot, power under 115 uW, every loop above 45 deg and the start-up rows met. The threshold, trigger and channel benches were also run at the three corners on this commit and met their rows: ready_small_offset 2.37, 2.41 and 2.26 us, noise_trigger 3.22 mV at its worst (ss_cold, 20 samples), sigma_mv 1.97 to 2.02, 1.70 to 1.80 and 2.48 to 2.55 mV, and the channel held 633.1, 553.2 and 720.8 mV for the large hit with ready_small at 2.27, 2.31 and 2.16 us. The peak, recovery, pileup, linearity, model and supply benches were not run.

### How the design was reached

The first figures below come from scratch copies of attempt 2's gain_detector run folders with one change each (the 10 pF figure, tt, ss_cold, ff_hot).

| Change on attempt 2 | gain_detector at 10 pF (%) |
|---|---|
| none | -5.49, -3.55, -7.48 |
| Miller 0.25 pF | -5.66, -3.17, -8.76 |
| integrator tail doubled | -5.66, -3.15, -8.73 |
| Miller 1 pF | -4.58, -3.25, -5.81 |
| Miller 1.5 pF | -3.93, -2.88, -4.88 |
| two units | -2.41, -1.58, -3.40 |
| two units, Miller 1 pF | -1.80, -1.29, -2.39 |
| two units, integrator tail doubled | -2.90, -1.57, -4.53 |

At tt and ff_hot a faster integrator made the row worse and a slower one better, and halving N Cf halved the miss, which fits the cause given under attempt 2. Two units with a 1 pF Miller capacitor, put in the netlists, gave an ENC of 339.2, 309.4 and 399.3 e- (noise bench). Per-device .noise of the noise bench's deck at ff_hot put the csa input device at 235 e-, the fold sink resistor at 126 e-, R1 at 120 e-, the integrator's two input devices at 115 and 84 e- (almost all white noise), the fold sink at 109 e- (85 e- of it flicker noise) and the csa reset output at 97 e-. The integrator's white noise fell with its tail current, and the fold sink's flicker noise with its area. A 3 uA tail, a 40 um2 pair, a 1.5 pF Miller capacitor and a fold sink of w=128 l=2 gave 369.0 e- at ff_hot in the same deck, and the fold sink at w=128 l=1 with four output sink units gave 364.9 e-.

Three problems then showed in the signoff runs and were fixed in turn.

- With the 1.5 uA output sink the gain fell by 2.9% from 1 fC to 16 fC at ff_hot and the tail there reached -0.94% (gain bench), because the integrator's falling edge slewed into the Miller capacitor. Four sink units brought the tail to -0.36% (scratch copy of the gain deck).
- Power rose to 117.13 uW with the l=2 fold sink and then to 119.82 uW with the l=1 one and four output sink units (power bench). Besides the integrator's extra 1.6 uA, the wider fold sink drew more than its resistor ratio gives, which put 33.8 and then 34.8 uA into the input branch at tt, against 31.8 uA in attempt 2 (.op). The 8.9 kOhm resistor brought it to 30.8 uA and the power to 112.63 uW.
- The integrator loop fell to 41.2, 47.8 and 34.5 deg (stability bench). In scratch copies of its loop deck a 1 pF Miller capacitor gave 48.5, 55.1 and 41.4 deg, a 2 pF one 35.3, 41.6 and 29.2 deg, and a series resistor of 40 kOhm 51.3, 60.1 and 43.0 deg and of 100 kOhm 67.3, 79.8 and 56.0 deg. The 100 kOhm resistor also lowered the gain by about 16% against a scratch copy of the gain deck without it (33.08 to 33.31, 29.26 to 29.55 and 37.25 to 37.63 mV/fC, gain bench) and moved gain_detector to -1.51, -0.99 and -2.22% at 10 pF, and the return divider was shortened to bring the gain back.

The slower integrator and the nulling resistor change the pulse shape, which the model bench fits, and that bench was not run. The pending list was not changed.

### Not kept

held_peak, a locked row that this attempt did not run, missed at ff_hot on its netlists: 22.23 mV against 20 mV, 3 sigma of 20 samples (`signoff sim signoff/nespeak.toml peak --corner ff_hot` on commit 9a429ce, which adds only the model's fit decks to commit ad1259c), where commit 4065442 gave 19.06 mV. The supply attempt 4 traced the change to the mismatch draws of peak_core and hold_buffer, which move when devices are added ahead of them in the netlist, and found about 0.4 mV of it in the nominal 16 fC error (the peak detector's failure notes, "held_peak at ff_hot moved with the draws of the shaper's devices"). The row has no margin at ff_hot for that, so the front end was returned to the netlists of commit 4065442 (commit 86326c8), and gain_detector stays missed on the landed channel with the figures of the introduction. This attempt met the row at every corner and is the design to land once held_peak has margin (design review A4). The model's fit decks needed the csa's new reset port and two more steps of their corr search at ff_hot (commit 9a429ce), with which model_agreement, baseline_shift and linearity were met at the three corners (0.31 to 0.41, 4.24 to 5.78 mV and 0.034 to 0.076% FS, `signoff sim signoff/nespeak.toml model linearity rate --corner tt,ss_cold,ff_hot` on commit 9a429ce); recovery and pileup were met there at the three corners, and held_peak at tt and ss_cold (within 19.88 mV, `signoff sim signoff/nespeak.toml peak --corner tt,ss_cold`).
