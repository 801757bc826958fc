# Supply rejection

The rows supply_gain (the largest gain from vdd to sh_out from 1 kHz to 10 MHz, at most 0 dB), supply_edges (disc edges after 10 mV steps on vdd while armed, at most 0) and supply_hold (the hold pin's change 2 us after a step while 8 fC is held, within 1 mV) are missed on the front end as landed, whose netlists are those of commit 4065442 (commit 86326c8 returned them there after attempts 3 and 4, which were not kept). On that eight-unit front end supply_ac gave 25.87, 25.48 and 26.45 dB at tt, ss_cold and ff_hot; supply_step raised one edge at every corner, and the same false ready left supply_hold without a value. supply_baseline was met (1.07, 0.44 and 0.89 mV). On the two-unit front end of commit ad1259c the same benches gave 27.04, 26.29 and 28.15 dB, one edge at every corner, no supply_hold value, and 1.53, 0.52 and 1.94 mV. Each from `signoff sim signoff/nespeak.toml BENCH --corner tt,ss_cold,ff_hot`.

The cause is in the design review, section "Review of the application stage": in follows vdd through the input pmos, so csa_out follows vdd by 1 + Cx / Cf (Cx being every capacitance on in that returns to a node that does not follow vdd), and the shaper, referenced to vss, reads that as signal.

## Attempt 1: vdd-following references and a difference amplifier to vbl

Recorded in the shaper's design failure notes, section "Supply-following references through current sinks tripled the ENC". The shaper alone reached +2.1, +2.1 and +1.6 dB, and the ENC rose to 669, 744 and 619 e-.

## Attempt 2: a supply replica at the integrator's plus input

Recorded in the shaper's design failure notes, section "A supply replica at the integrator's plus input left the op-amp's own supply gain". The shaper alone peaked at +10.2, +9.1 and +12.5 dB and the front end at +23.0, +21.2 and +25.6 dB; the ENC at ff_hot was 418 to 459 e-.

## Attempt 3: a vdd-following shaper with a cancelling gain stage

Every node up to the gain stage was made to follow vdd, and the gain stage was given a supply term of zero, so that sh_out stays on the baseline level. The attempt was built on a working copy of the eight-unit front end (commit 6e55fae on branch supply_attempt, on top of 4065442) and was not landed. Attempt 4 carries it onto the two-unit front end. Its block gains from vdd are in doc/supply.md.

### Design

In the csa, the cascode gate's filter capacitor (xcascode_filter_cap) became an accumulation-mode pmos capacitor from cascode_gate to vdd, so that fold follows vdd above the filter corner near 11 kHz and the input device's Cgd carries no supply charge. The wiring capacitance of in (cw_in) was returned to vdd, as in is drawn over a vdd shield. The other capacitances on in were small (xreset_out, the floor stack, whose gates and bodies follow vdd, and xstartup). With the detector and the injection capacitor on vdd and a 1.34 pF load to vdd, csa_out then followed vdd within 1.03 dB at tt and ff_hot over the band, against 4.07 and 4.65 dB before (doc/supply.md, deck A).

The integrator's reference became vdd less a fixed drop. One sink unit (0.5 uA) pulls a chain of 300 um of res_high_po (0.16 V) and an nmos diode (xlevel_diode, weak inversion) down from vdd, and the node under the diode, filtered by 3 MOhm and an accumulation-mode capacitor to vdd, is the reference. The drop was 0.655, 0.737 and 0.578 V at tt, ss_cold and ff_hot. The integrator pair was put in a p-well over deep n-well with its body on the tail, so that its gate-body capacitance no longer returns the summing node to vss, and its mirror and pullup became pfet_01v8_lvt so that the pair keeps its drain voltage with the inputs 0.74 V below vdd at ss_cold. The Miller compensation was kept. Its output stage follows vdd above the crossover, which is what the inputs do here.

The passive pole became a divider of like units (two of about 92 kOhm from the integrator, nine to vss) with its 2.5 pF split 9:2 between vdd and vss, so that pole follows vdd and carries the signal by 0.818 at every frequency.

The gain stage became a non-inverting stage of gain 5.5 (R3 nine units of about 330 kOhm, the return two units), so that its supply term is 5.5 x 0.818 - 4.5 = 0. The return does not go to vdd. It goes to return, the source of an nmos follower (xfollower, its own p-well with its body on its source, 2 uA) whose gate is the node above the level diode, filtered like the reference. The follower's gate-source drop tracks the diode's, so return sits 73, 61 and 85 mV under the reference at tt, ss_cold and ff_hot, and sh_out rests at 4.5 times that difference plus R3 times the correction current. The correction device was left as it was and carried about 80 nA, with corr at 0.830, 0.912 and 0.694 V. The gain pair has its body on the tail and an lvt mirror and pullup, for an input 0.745 V above vss at ss_cold.

The resistors of the reference, the pole, R3 and the return were drawn over an n-well on vdd (body terminal on vdd), so that their capacitance to the body follows the nodes they carry. This took the front end's own peak from +2.39, +3.61 and +2.61 dB to +1.46, +1.49 and +1.55 dB (doc/supply.md, deck B). R1 was left on vss, because its line was being changed at the same time by the gain-against-detector work.

### Figures

Each from `signoff sim signoff/nespeak.toml BENCH --corner tt,ss_cold,ff_hot` on commit 6e55fae, except power and trigger (`--corner tt`). The last column is the eight-unit front end of commit 4065442.

| Row | tt | ss_cold | ff_hot | Before |
|---|---|---|---|---|
| supply_gain (dB, at most 0) | 9.55 | 9.57 | 9.86 | 25.87 / 25.48 / 26.45 |
| supply_edges (at most 0) | 0 | 1 | 0 | 1 / 1 / 1 |
| supply_hold, up and down (mV, within 1) | 0.34, -0.49 | no value | 0.34, -0.57 | no value |
| supply_baseline (mV, within 2) | 0.003 | -0.849 | 0.004 | 1.07 / 0.44 / 0.89 |
| gain (mV/fC, 34 to 46) | 38.89 to 39.01 | 35.34 to 35.47 | 42.66 to 42.89 | 39.1 / 35.3 / 43.6 |
| tail (%) | 0.36 | 0.45 | 0.33 | |
| enc (e- rms) | 317.0 | 299.0 | 362.2 | 324 / 299 / 374.5 |
| shot_noise (ratio) | 3.14 | 2.95 | 3.29 | |
| stability_shaper (deg) | 72.7 | 72.8 | 72.7 | 52.6 / 53.9 / 51.6 |
| stability_csa (deg) | 126.1 | 130.6 | 117.5 | |
| startup (ms) | 1.03 | 1.03 | 1.47 | |
| power (uW) | 100.3 | | | 94.8 |
| noise_trigger (mV) | 8.28 | | | |

The rows of this table other than the supply rows were met. supply_gain and, at ss_cold, supply_edges were missed, and supply_hold had no value at ss_cold because of that edge. held_peak, from a separate run, was missed (see below).

### The injection capacitor sets the remaining figures

The bench's 50 fF injection capacitor (benches/board.inc) returns to a source on ground, so vdd moves in against it. The front end's response to that capacitor alone, with vdd still and 1 V on the injection source, peaks at 9.27, 8.23 and 10.20 dB (doc/supply.md, deck E), about the supply_ac figure. With the injection source returned to vdd the same deck gives 1.46, 1.49 and 1.55 dB (deck B). In the supply_step run at ss_cold, the 10 mV step down gave +18.1 mV at sh_out, against a threshold 20 mV above vbl, and that fired the edge. The same run with the injection source on vdd (`vinj inj_source vdd pwl(...)` in a copy of the run's deck) raised no edge before the hit, the largest excursion before the hit was 10.8 mV, and the hold moved by +0.31 and -0.40 mV in the 2 us after the held steps (read from the waveform, since the bench's measure takes the hit from the injection source on ground). The bench was not changed.

### Parts of the plan that did not work

A drop of 0.15 to 0.2 V below vdd at the integrator could not hold the pulse. The integrator output rises by about 29 mV/fC for a hit, 0.46 V at 16 fC, so with the reference 0.21 V below vdd it clipped at the supply: the gain at tt was 35.72 mV/fC at 1 fC and 29.07 mV/fC at 16 fC (`signoff sim signoff/nespeak.toml gain --corner tt` on that version, with the correction degenerated by 1 MOhm).

With the return on vdd, as planned, sh_out rests at -(G - 1) V_drop + R3 I_corr for any network of resistors from vdd, vss and the integrator with a supply term of zero, so a drop of 0.6 V or more needs about 3 V across R3. A correction of 1.1 uA through a 420 kOhm degeneration raised the ENC at ff_hot to 461.3 e- (`signoff sim signoff/nespeak.toml noise --corner ff_hot`), and with G = 5 the gain was 36.0 mV/fC at tt and 32.7 mV/fC at ss_cold, below the row. The supply_ac figures of those two versions were 9.87, 9.58 and 10.17 dB and 9.87, 9.86 and 10.12 dB. The follower on the return replaced the supply in the level, and the gain of 5.5 brought the gain back into the row.

A cascode with its body on fold made fold follow vdd exactly, but the fold sink's output conductance then put csa_out 4.2% under vdd in phase from 300 kHz to 1 MHz, against 2% in quadrature with the body on vss, so it was not kept.

### What remains

supply_gain and supply_edges at ss_cold cannot be met while the injection capacitor returns to ground. With it on vdd, the front end still peaks at +1.5 dB near 3 MHz, from the gain stage's Miller path and from csa_out's lag (doc/supply.md). The csa's pmos cascode bias starves at ss_cold, which leaves csa_out 2.46 dB above vdd at 1 kHz. R1 over an n-well on vdd lowers the front end's gain at 300 kHz at ff_hot from 0.17 to -1.07 dB. The same command for threshold, channel, pileup and stability_detector met every row. gain_detector stayed missed, with the gain at 2 and 10 pF moving +6.56 and -10.09% (tt), +3.59 and -6.51% (ss_cold) and +9.74 and -13.39% (ff_hot) from that at 5 pF, against +8.38 and -11.78%, +4.98 and -8.01% and +11.90 and -15.27% before. held_peak was missed at ff_hot, 22.40 mV (3 sigma of 20 samples) against 20 mV, while the same command on the commit before this change gave at most 19.06 mV. The spread of the held error grew at every corner (sigma of the 16 fC error 4.37, 4.05 and 4.25 mV against 3.57, 3.34 and 3.37 mV), and its cause was not found in this attempt (attempt 4 traced it to the mismatch draws, not to the circuit).

## Attempt 4: the vdd-following shaper on the two-unit front end

Attempt 3 was carried onto the two-unit pole-zero front end of commit ad1259c (branch supply_attempt4). The csa and the shaper follow vdd as in attempt 3, and the integrator keeps the sizes and the compensation of the two-unit front end. The changes beyond attempt 3 came from the new front end (C1 and R1 recentred, the Miller resistor over vdd), from the power budget (the follower and the integrator sink halved, the return shortened) and from the supply figures (R1 over vdd).

### Design

| Device | Two-unit front end (ad1259c) | Attempt 4 | Reason |
|---|---|---|---|
| csa xcascode_filter_cap | nmos gate capacitor to vss | pmos accumulation capacitor to vdd | as attempt 3 |
| csa cw_in | 30 fF to vss | 30 fF to vdd | as attempt 3 |
| integrator reference | half supply, filtered to vss | level chain below vdd, filtered to vdd | as attempt 3 |
| xfollower, xfollower_sink | none | w=6.5 l=2, two sink units (1 uA) | half of attempt 3's size and current at the same density, for power |
| integrator pair | bodies on vss | bodies on the tail | as attempt 3 |
| integrator mirror and pullup | pfet_01v8 | pfet_01v8_lvt | as attempt 3 |
| xintegrator_sink | four units, 2 uA | two units, 1 uA | the pole divider's eleven units (about 1 MOhm) draw about 1.1 uA from the integrator at tt |
| xintegrator_miller_resistor | body on vss | body on vdd | both ends follow vdd |
| xintegrator_cap (C1) | 5.75 um, 70 fF | 5.71 um, 69 fF | gain centring |
| xintegrator_resistor (R1) | l=6560, body on vss | l=6652, body on vdd | R1 C1 kept, and see below |
| passive pole | 150 kOhm and 2.5 pF to vss | 2:9 divider, 2.5 pF split 9:2 | as attempt 3 |
| gain stage | 3 MOhm, return 0.93 MOhm to a divider | nine units of l=359, return two units of l=352 to the follower | as attempt 3, return shortened for the follower's 1 / gm at 1 uA |
| gain pair, mirror and pullup | bodies on vss, pfet_01v8 | bodies on the tail, pfet_01v8_lvt | as attempt 3 |

R1 went over an n-well on vdd because on this front end its body capacitance is large against C1. With R1 on vss the front end's own supply gain was 12.17, 11.64 and 12.72 dB, and the bench read 1.97, 2.59 and 2.69 dB only because the charge R1 took was of the opposite sign to the injection capacitor's. The shaper's failure notes give the figures ("R1 on vss hid the front end's own supply gain behind the injection capacitor").

The follower and the integrator sink were cut after the first full version drew 121.38 uW (`signoff sim signoff/nespeak.toml power --corner tt`), against 112.92 uW for commit ad1259c. Its analog share was 116.35 uW against 110.83 uW. Its digital share was 5.03 uW against 2.09 uW, which was not investigated, and the final version drew the same digital current as ad1259c. A follower of one unit (w=3.25) gave 113.75 uW, but its 1 / gm then moved with the return's signal current and the gain at 16 fC fell 1.1, 1.6 and 1.1% below that at 1 fC at tt, ss_cold and ff_hot (gain bench). Two units gave 0.57, 1.12 and 0.54%. On commit ad1259c the gain spread over 1 to 16 fC by 0.35, 0.86 and 0.78% (attempt record "Gain against detector capacitance", attempt 3). In the first full version, with C1 at 70 fF, the gain was 38.99 to 39.04, 34.66 to 34.89 and 43.60 to 43.66 mV/fC, with a geometric mean over ss_cold and ff_hot of 38.95 mV/fC. C1 at 69 fF gave 39.48 mV/fC, and the final follower and return 39.74 mV/fC.

At ss_cold every new or changed device of the shaper kept its drain-source voltage above its saturation voltage (.op of a copy of the gain deck). The closest were the gain stage's tail (0.065 V of margin) and the integrator's tail (0.161 V). The reference sat 0.655, 0.737 and 0.578 V under vdd at tt, ss_cold and ff_hot, the return 77, 63 and 92 mV under the reference, and corr at 0.811, 0.898 and 0.665 V. The integrator rested 0.71 V under vdd at ss_cold and 0.56 V at ff_hot, room for the 0.46 V of a 16 fC hit.

### Figures

Each from `signoff sim signoff/nespeak.toml BENCH --corner tt,ss_cold,ff_hot` on the committed netlists of this attempt, except power and trigger (`--corner tt`). The last column is commit ad1259c, from its attempt record or, for the supply rows and held_peak, from the same command on a clone of it.

| Row | tt | ss_cold | ff_hot | ad1259c |
|---|---|---|---|---|
| supply_gain (dB, at most 0) | 10.98 | 10.71 | 11.34 | 27.04 / 26.29 / 28.15 |
| supply_edges (at most 0) | 1 | 1 | 0 | 1 / 1 / 1 |
| supply_hold, up and down (mV, within 1) | no value | no value | 0.32, -0.58 | no value |
| supply_baseline (mV, within 2) | 0.011 | -0.861 | 0.015 | 1.53 / 0.52 / 1.94 |
| gain at 1, 4, 16 fC (mV/fC, 34 to 46) | 39.95, 39.85, 39.72 | 35.74, 35.65, 35.35 | 44.50, 44.40, 44.26 | 39.41 to 39.55 / 34.62 to 34.92 / 44.71 to 45.06 |
| tail (%) | 0.11 | 0.48 | 0.10 | -0.17 / 0.39 / -0.10 |
| enc (e- rms, budget 375) | 314.4 | 311.7 | 347.4 | 314.8 / 310.5 / 348.0 |
| shot_noise (ratio) | 3.28 | 3.14 | 3.35 | 3.26 / 3.12 / 3.30 |
| stability: csa, shaper, baseline, peak, buffer (deg) | 84.0, 67.0, 80.0, 61.2, 54.0 | 83.6, 72.8, 81.5, 61.5, 50.3 | 83.9, 57.6, 79.0, 53.7, 51.9 | |
| integrator and gain stage loops (deg) | 67.0, 72.5 | 79.2, 72.8 | 57.6, 72.3 | 67.3, 53.3 / 79.8, 54.3 / 56.0, 52.6 |
| gain_detector, 2 and 10 pF (%) | +0.65, -1.31 | +0.43, -0.85 | +0.99, -1.98 | +0.68, -1.37 / +0.44, -0.88 / +1.04, -2.07 |
| startup (ms) | 1.03 | 1.03 | 1.46 | 1.026 at tt |
| held_peak (mV, 3 sigma of 20 samples) | 19.77 | 18.88 | 21.50 | 22.23 at ff_hot |
| power (uW, budget 115) | 114.69 | | | 112.92 |
| noise_trigger (mV) | 8.94 | | | |

The geometric mean of the ss_cold and ff_hot gains was 39.74 mV/fC and the spread 44.50 / 35.35 = 1.259. startup_csa_out and startup_corr stayed within 0.004 mV.

### What was met and missed

Every row that was run and that commit ad1259c meets was met, and gain_detector, ENC, gain, power and stability stayed inside their budgets. supply_baseline was met with more margin than on ad1259c, and supply_gain fell by about 16 dB. supply_gain stayed missed at every corner, supply_edges at tt and ss_cold, and supply_hold had no value at those two corners. The bench's injection capacitor sets these figures. In copies of the run folders the front end's own gain was 1.33, 1.40 and 1.35 dB with the injection source on vdd, and the injection capacitor alone gave 10.63, 9.22 and 12.08 dB. With the injection source on vdd, supply_step raised no edge before the hit and the hold moved by at most 0.58 mV (doc/supply.md, which gives the decks).

held_peak was missed at ff_hot, 21.50 mV against 20 mV. Commit ad1259c misses the same row with the same command (22.23 mV). The held_peak regression of attempt 3 was traced to the mismatch draws rather than to the circuit (the peak detector's failure notes, "held_peak at ff_hot moved with the draws of the shaper's devices"). With 100 samples ad1259c gave 19.79 mV and this attempt 21.66 mV, of which about 0.4 mV is a change of the nominal 16 fC error through the pulse shape. The row was not fixed in this attempt, because its fix lies in peak_core and hold_buffer.

The same command for threshold, channel and stability_detector met every row: ready_small_offset 2.57, 2.61 and 2.46 us (2.37, 2.41 and 2.26 us on ad1259c), the channel's large hit held at 637.9, 564.7 and 713.3 mV with held_small_after_large at 3.81, 0.65 and 5.28 mV and no idle edge, and the csa at 2 to 10 pF kept 76.3 deg or more. pileup, recovery (-5.32 mV at its worst) and droop (-0.51 mV at its worst) also met their rows. The linearity and model benches were not run.

### Not kept

The attempt was merged and then taken out again (commit 86326c8), with the two-unit front end under it, because held_peak missed at ff_hot on both, and every locked row must stay met. The front end as landed is that of commit 4065442, on which held_peak read 19.06 mV at ff_hot with the same command. The supply rows therefore stay missed on the landed channel with the figures of the introduction, and this attempt's figures are the best reached. What remains is, first, margin on held_peak at ff_hot (the offset and overshoot of peak_core and hold_buffer, design review A4), so that the two-unit front end and this shaper can land, and then the front end's own 1.3 to 1.4 dB, which is the gain stage's Miller path near 3 MHz and a 2% lag of csa_out. The bench's injection capacitor returns to a source on ground, a supply path that a detector in use does not have; with it the rows cannot be met by the front end alone, and the bench is left as it is.
