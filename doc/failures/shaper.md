# Shaper failures

## Gain resistor returned to the integrator reference

The gain stage's feedback divider first returned to the same reference node as the charge integrator's non-inverting input. Signal current in that resistor moved the reference and closed a positive loop around the whole filter, which showed as a slow integrator and a 60 % undershoot after 16 fC. The divider now returns to its own reference diode with a bypass capacitor.

## Output noise dominated by bias and resistor terms

At tt the output noise gives 533 e- against 207 e- from the input device. The folding sink, the 1 Mohm filter resistor in the csa PMOS bias line, the gain resistor and the fixed current source at the gain stage's summing node together contribute more than the input device. Removing the bias filter resistor made it worse, because the mirrored reference noise then reaches the folding branch unfiltered.

## References rebuilt on half the supply

With the new csa reset the pole-zero copy sinks from the summing node to vss, so the integrator reference no longer has to sit above the csa output. The reference is now half the supply from a resistor divider, filtered by 3 Mohm and 20 pF because its noise sees the integrator's noise gain. The gain resistor returns to a divider between the rails instead of a diode node, so its signal current cannot move a reference, and the fixed PMOS source at the gain node is gone. Its noise, times the 3 Mohm feedback resistor, was the largest shaper term.

## Gain stage noise after the last pole

With both RC poles in front of the gain stage, the stage's own input and resistor noise reached sh_out unfiltered. The second pole is now a capacitor across the feedback resistor of the gain stage, so that noise is filtered like the signal.

## Pole-zero capacitor ratio moved over the capacitor corners

The pole-zero capacitor was one 25.5 um square against the 9 um square of Cf. The kit's cap_mim_m3_1 adds a width offset to each side (0.15 um typical, 0.245 um at cap high, 0.055 um at cap low), so the ratio was 7.86 at typical, 7.76 at cap high and 7.97 at cap low, against a current ratio of 7.99 in the copy of the reset. With the reset mirror fixed (see the csa notes), the largest deviation of sh_out from its level before the hit, 7 to 9.9 us after hits of 0.8 to 16 fC, was 0.64% of the peak at tt, 0.93% at ss_cold and 0.45% at ff_hot (`signoff sim signoff/nespeak.toml gain --corner tt,ss_cold,ff_hot`). The capacitor is now eight units equal to Cf, so the offset cancels in the ratio, and the tail fell to 0.46%, 0.58% and 0.42%. C1 (xintegrator_cap) was widened from 11.2 to 11.4 um to bring the gain back to 40.0 mV/fC at tt.

The tail that remains is largest after small hits and at ss_cold. There the copy's output units sit at the shaper's summing node (0.81 V) and the csa's output unit at the csa input (0.57 V), and the current ratio of the two mirrors differs by 2.3% through their output conductance. Before the capacitor change, self-cascoded mirror units (an l=8 device under a w=2 l=0.5 device on the same gate) were tried in the csa and the copy. They made the tail larger at every corner (0.80%, 1.02% and 0.69% against 0.64%, 0.93% and 0.45%, same command), so they were not kept.

The tail window starts at 7 us because an ideal CR-RC2 pulse with the slowest peaking time that the shaper may have (1.23 us) still carries 1.0% of its peak at 6 us and 0.27% at 7 us.

## A gm-C shaper doubled the shaper's noise

A gm-C version of the shaper (subcircuit shaper_gmc, same ports) was built and run in place of the active-RC shaper. The pole-zero copy delivers the hit's charge to a summing node that carries only the pole-zero capacitor, a 365 kohm CR resistor returns that node to its own filtered reference, and two lossy integrators follow, each made of degenerated transconductor units (0.5 uA, linear over about 0.4 V) into a 1.25 pF capacitor, with gains of three and two set by the number of units. A resistive non-inverting stage takes the remaining gain of four, with a 0.1 pF capacitor across its 3 Mohm feedback resistor against the capacitance at its inverting input, which had made it ring. The figures come from `signoff sim signoff/nespeak.toml gain noise trigger --samples 0` in a copy of the repository whose shaper cell held this subcircuit.

| Figure | tt | ss_cold | ff_hot | active RC, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| enc (e- rms) | 424 | 472 | 464 | 324 / 297 / 376 |
| gain at 1 to 16 fC (mV/fC) | 36.3 to 36.9 | 18.1 to 22.4 | 41.5 to 44.0 | 40.0 to 40.2 / 36.3 to 38.0 / 44.6 to 44.9 |
| tail (%) | -0.36 | -2.33 | 0.39 | 0.46 / 0.58 / 0.42 |
| trigger sigma_mv | 2.486 | 1.697 | 3.086 | 2.087 / 1.728 / 2.702 |

The shaper's own share of the ENC at tt was 318 e- against 155 e- for the active-RC shaper (per-device spectra of the noise bench, integrated as the bench does). The CR resistor gave 137 e-, the sixteen input devices of the first integrator about 39 e- each, and the input pair of the gain stage 68 e- and 56 e-. The cause is the missing charge gain. With no virtual ground the summing node moves by the csa output step (6 mV/fC), and the noise of the CR resistor and of every transconductor after it is not high-pass filtered, while the active-RC charge integrator raises the same charge to 30 mV/fC (8 Cf / C1) before any resistor or transconductor adds noise. The CR resistor alone nearly fills the active-RC shaper's whole share, so no sizing of the transconductors after it could bring the total back. At ss_cold the filter reference (three sevenths of 1.62 V) left the NMOS tails out of saturation, which collapsed the gain.

The active-RC shaper was kept. A gm-C shaper that meets the rows needs a charge gain ahead of its first transconductor, which brings back a virtual ground.

## Gain stage pair out of saturation at 1.62 V and cold

The crossing corners (`signoff sim benches/crossings.toml gain --corner ss_cold_rc_low,ss_cold,tt,ff_hot,ff_hot_rc_high,ss_cold_high_vdd,ff_hot_low_vdd --samples 0`) showed the conversion gain rising with the hit at 1.62 V and -40 C. At ss_cold_rc_low it went from 45.31 mV/fC at 4 fC to 48.05 mV/fC at 16 fC, above the 46 mV/fC limit, and the channel bench held 768.0 mV for 16 fC against 756 mV (`signoff sim benches/crossings.toml channel --corner ss_cold_rc_low`). At ss_cold it went from 36.26 to 38.05 mV/fC, while at 1.98 V and -40 C (ss_cold_high_vdd) the three figures stayed within 0.4% of each other.

The gain bench's deck at ss_cold_rc_low was run again from its run folder, under the tool's .spiceinit, with the shaper's internal nodes written out. Each node's largest excursion after the 1 fC and 16 fC hits was divided by the charge.

| Node | 1 fC (mV/fC) | 16 fC (mV/fC) | 16 fC / 1 fC |
|---|---|---|---|
| csa_out, 0.1 us after the hit | -4.42 | -4.35 | 0.984 |
| integrator, charge integrator | 18.04 | 17.69 | 0.981 |
| pole, passive pole | 12.53 | 12.37 | 0.987 |
| sh_out, gain stage | 45.46 | 48.05 | 1.057 |

The stages ahead of the gain stage compressed by 1 to 2%, about as much as at tt, and the pole-zero copy followed the csa reset at every amplitude (the tail after 16 fC was the smallest of the four, 0.09%). The whole rise came from the gain stage, whose peak ratio of sh_out to pole grew by 7.1% from 1 fC to 16 fC. The pmos threshold at ss and -40 C is 1.15 V, and the gain stage's mirror (w=4 l=4 at 0.5 uA) needed 1.23 V of source-gate voltage, so the drains of the nmos pair sat at 0.39 V with a 1.62 V supply. The pair's common source sat at 0.21 V and followed pole up to 0.36 V at the peak of a 16 fC pulse, which left 0.03 V across the pair (0.18 V at rest). Both pair devices left saturation near the peak, the first stage's gain collapsed there, and the output lagged on its rising edge and overshot after it. At 1.98 V the pair keeps about 0.39 V at rest, so it stayed saturated.

The mirror is now w=16 l=2 (w/l 8, nearer weak inversion), which puts gain_mirror at 0.49 V at ss_cold_rc_low. The pair keeps 0.28 V at rest and at least 0.06 V through the 16 fC pulse. The output device was widened to w=40 l=2 so that its gate stays near the mirror level. With this alone the gain at ss_cold_rc_low was 45.46, 45.27 and 46.02 mV/fC at 1, 4 and 16 fC. The remaining rise showed on the falling edge, which after 16 fC fell more slowly than the scaled 1 fC pulse at the short time constants of res low and cap low, with the 2 uA sink doing the pull-down. The sink is now 3 uA (three devices of two units), which gave 45.19, 44.98 and 45.45 mV/fC (C1 still 11.4 um, the sink then one six-finger device). C1 then went from 11.4 to 11.6 um, which lowered every gain by about 1.6% and put tt at 39.26 to 39.43 mV/fC.

The figures after the change come from the crossings command above (gain, all seven corners), `signoff sim signoff/nespeak.toml gain noise stability trigger --corner tt,ss_cold,ff_hot --samples 0` and `signoff sim benches/crossings.toml channel --corner ss_cold_rc_low`.

| Corner | gain at 1 to 16 fC, before (mV/fC) | gain at 1 to 16 fC, after (mV/fC) |
|---|---|---|
| ss_cold_rc_low | 45.31 to 48.05 | 44.27 to 44.78 |
| ss_cold | 36.26 to 38.05 | 35.41 to 35.74 |
| ss_cold_high_vdd | 35.97 to 36.10 | 35.32 to 35.43 |
| tt | 39.99 to 40.18 | 39.26 to 39.43 |
| ff_hot | 44.6 to 44.9 | 43.93 to 44.00 |
| ff_hot_low_vdd | 44.84 to 45.16 | 43.94 to 44.03 |
| ff_hot_rc_high | 35.88 to 36.15 | 35.20 to 35.45 |

| Figure | tt / ss_cold / ff_hot, before | tt / ss_cold / ff_hot, after |
|---|---|---|
| enc (e- rms) | 324 / 297 / 376 | 324 / 298 / 375 |
| stability_shaper (deg) | 50.6 / 52.0 / 49.5 | 52.6 / 53.9 / 51.6 |
| trigger sigma_mv | 2.09 / 1.73 / 2.70 | 2.05 / 1.70 / 2.65 |
| trigger rice_mv | 11.15 / 9.23 / 14.38 | 10.94 / 9.07 / 14.10 |
| tail (%) | 0.46 / 0.58 / 0.42 | 0.47 / 0.60 / 0.43 |

The channel held 716.2 mV for 16 fC at ss_cold_rc_low. The added 1 uA of sink current raised the channel's idle power at tt from 86.62 to 88.44 uW (`signoff sim signoff/nespeak.toml power --corner tt`). The gain still rises by 1.2% from 4 fC to 16 fC at ss_cold_rc_low and by 0.9% at ss_cold.

Three other changes were tried and not kept. A mirror of w=32 l=2 with an output device of w=80 made the rise larger at every corner (47.62 mV/fC at 16 fC at ss_cold_rc_low, 46.97 at ff_hot), because of the added capacitance at gain_drain. A longer pair (w=10 l=4) changed no figure by more than 0.15 mV/fC. A degenerated pair with split 1 uA tails and about 70 kOhm between the sources, with the same mirror, gave 44.58 to 45.06 mV/fC at ss_cold_rc_low but raised enc to 328, 302 and 379 e- and rice_mv to 11.20, 9.27 and 14.46 mV (C1 still at 11.4 um). With split tails the noise of each tail reaches the pair differentially, which is the likely cause.

## Supply-following references through current sinks tripled the ENC

For the detector's cathode on vdd, the integrator reference was rebuilt as vdd less 0.5 uA through 1.41 MOhm, filtered by 3 MOhm and an accumulation-mode pmos capacitor of about 20 pF on vdd, and the passive pole capacitor was returned to vdd. The gain stage became a difference amplifier returned to vbl through the new port ref. Its minus side was 656 kOhm from vdd with two 0.5 uA sink units on the inverting node, so that the side's Thevenin level sat 0.66 V below vdd, and its plus side was 581 kOhm from pole with 2.97 MOhm and 0.12 pF to ref, a copy of the minus side's feedback.

The gain stayed within 1% of the previous figures (39.08 to 39.21, 35.24 to 35.55 and 43.55 to 43.69 mV/fC at tt, ss_cold and ff_hot), the tail within 0.15%, stability_shaper was 60.5, 59.8 and 61.9 deg, and startup, startup_csa_out and startup_corr were met (`signoff sim signoff/nespeak.toml gain noise stability startup --corner tt,ss_cold,ff_hot`). The ENC rose to 669, 744 and 619 e- against 324, 299 and 375 e-. Per-device .noise at ff_hot showed each of the two sink units on the inverting node at 238 e-, and the shared sink bias (its filter resistor, diode and mirror) at 170 to 190 e-, because the noise of a current that sets a level through a resistor reaches sh_out with the gain stage's full gain. A level set by a current through a resistor carries at least the current's noise times the resistor, and at 0.66 V of drop that is several times the resistor's own thermal noise.

With csa_out driven as vdd less a fixed drop, the shaper's gain from vdd to sh_out was at most +2.1, +2.1 and +1.6 dB (tt, ss_cold, ff_hot), against the target of -10 dB. Two causes were found. From 100 kHz to 1 MHz the integrator's input device (80 um2 nmos in weak inversion) puts about 64 fF of gate-to-body capacitance from the summing node to vss, so the integrator output follows vdd by 1 + Cgb / C1 (+2.4 dB at 300 kHz). A 10 um2 input pair took the gain at 300 kHz from -0.9 to -8.4 dB at tt, but was not kept because of its flicker noise. Near 3 MHz the gain stage's output follows gain_drain through its Miller capacitor beyond the loop's bandwidth.

## A supply replica at the integrator's plus input left the op-amp's own supply gain

The shaper was kept vss-referenced and the supply was taken out at the charge integrator. The integrator's plus input became a replica of the summing node, with two pole-zero capacitor units from vdd, a copy of C1 and of R1 to ref (vbl), and two pole-zero output units held off for their drain capacitance. The pole-zero section was cut to two capacitor units and two output units on the csa's own reset gate (new csa port reset), with C1 a quarter of its area (w=5.8) and R1 four times as long (l=6560). The half-supply reference and the rail-split gain return went, and the gain stage returned to ref through one 990 kOhm resistor. Its feedback side was made of three input units against one, so that out rests about 0.1 V below ref without correction and corr keeps its range (corr 0.644, 0.672 and 0.627 V at tt, ss_cold and ff_hot, sh_out within 3 mV of vbl). The figures below come from scratch decks in /tmp/w_shaper2_scratch/psr and /tmp/w_shaper2_scratch/nb (ngspice .op, .ac and .noise with the benches' fixture and the baseline holder connected) and from the signoff runs named.

With csa_out driven as vdd less its operating drop (0.733, 0.947 and 0.594 V), the shaper's gain from vdd to sh_out peaked at +10.2, +9.1 and +12.5 dB near 350 to 400 kHz at tt, ss_cold and ff_hot, against the target of -10 dB. The integrator output itself followed vdd at -1.3, -0.2 and -2.3 dB at 300 kHz. With the replica's capacitors moved to a quiet node and csa_out held still, so that no supply reached either input, the integrator output still moved at -1.4 dB at 300 kHz (tt). The cause is the integrator op-amp's own supply rejection. Its Miller capacitor ties the pullup gate to the output above the loop's crossover, so the output follows vdd, and the loop gain at 300 kHz was only about 1.6 (pair gm 16 uS, 0.5 pF Miller, feedback factor near 0.1 with C1 at 70 fF against the 0.32 pF gate capacitance of the input device).

The Miller capacitor was then returned from integrator_drain to vdd (a 3.2 pF dominant pole), which held the pullup gate on vdd. The integrator's supply gain fell to -34 dB at 300 kHz and sh_out peaked at +3.1 dB at 2.8 MHz, which is the gain stage's own Miller path. The integrator loop was left with 16.5 deg of phase margin (`signoff sim signoff/nespeak.toml stability --corner tt`), and -2.5 and -17.3 deg with 7.2 and 16 pF, because the 2.5 pF pole capacitor behind 150 kOhm puts a second pole at low frequency that only pole splitting removes. The Miller capacitor was restored, which gave 46.7 deg for the integrator and 56.4 deg for the gain stage at tt.

With the real csa and the detector cathode on vdd, the front end's gain from vdd to sh_out was +23.0, +21.2 and +25.6 dB. There csa_out moved by +5.6, +5.1 and +6.4 dB relative to vdd near 100 kHz, so the shaper saw most of the csa's own error as signal.

The ENC at ff_hot grew past its budget of 375 e- with the pole-zero change alone (.noise in the bench's fixture, integrated from 100 Hz to 100 MHz and divided by the pulse gain of the same deck).

| Shaper at ff_hot | ENC (e-) | csa share (e-) | shaper share (e-) |
|---|---|---|---|
| pole-zero change alone, half-supply reference kept | 418.1 | 333.7 | 241.7 |
| replica, k = 1 | 459.0 | 343.5 | 295.3 |
| replica, k = 2 | 448.8 | 345.1 | 277.7 |

| Device at ff_hot (e-) | pole-zero change alone | replica, k = 1 | replica, k = 2 |
|---|---|---|---|
| csa input device | 254.4 | 261.7 | 263.5 |
| csa fold sink resistor | 141.4 | 145.2 | 146.4 |
| csa fold sink | 120.3 | 124.7 | 124.8 |
| integrator minus input | 123.8 | 131.4 | 132.4 |
| integrator plus input | 91.4 | 130.7 | 117.1 |
| R1 | 111.7 | 115.1 | 113.4 |
| R1 copy in the replica | | 115.8 | 63.5 and 63.5 |
| csa reset output | 90.6 | 93.3 | 91.9 |
| integrator mirror, both devices | 64.2 and 61.3 | 79.3 and 76.5 | 75.7 and 72.7 |
| pole-zero outputs, each | 45.5 | 46.4 | 45.7 |

R1 at 6 MOhm on a pole-zero capacitor of 2 Cf set the rise from 375 e-, and the replica's copy of R1 added its own noise current at the summing node's full transfer, so the replica cost 41 e- at k = 1 and 31 e- at k = 2. The budget was missed by 43 e- with the pole-zero change alone and by 74 e- with the replica at k = 2. The same deck gave 372.6 e- for the shaper of commit 2d6fe50, against 374.5 e- from the noise bench, while the noise bench gave 445.6 e- for the replica at k = 1 (`signoff sim signoff/nespeak.toml noise --corner ff_hot`), 13 e- below the deck.

The input pairs also ran short of headroom. With both inputs at vbl (0.65 V) the integrator and gain-stage tails sat at 0.144 V at tt, where the integrator pair drew 0.65 uA a side instead of 1 uA, and at 0.080 and 0.090 V at ss_cold against a saturation voltage of 0.10 and 0.11 V.

The replica was not kept as a fix. A supply-rejecting shaper at this node needs an integrator whose output stage does not follow vdd above its crossover (for example compensation into a cascode node of the first stage), a pair common mode above vbl, and a pole-zero ratio that keeps R1's parallel noise near its earlier level. Gain, tail, startup, power and the ss_cold and ff_hot benches were not run on this version.

## A follower ahead of the pole-zero network starved at ss_cold, then exposed the gain spread and the noise

To take the pole-zero network off the csa's output, a source follower was put between them (the whole attempt and its figures are in the attempt record "Gain against detector capacitance", attempt 1). An nmos follower, in a p-well over deep n-well with its body on its source, starved at ss_cold: csa_out rests there at 0.67 V, too little for an nmos gate-source drop and a sink under it, and the gain at 5 pF fell to 23.2 mV/fC (`signoff sim signoff/nespeak.toml gain_detector --corner ss_cold`). The fix was a low-threshold pmos follower above csa_out, which keeps its source out of the triode region at the three corners.

With the follower gain_detector was met, but two budgets were then missed. The gain spread came to 1.361 against 46 / 34, because the gain now follows the absolute value of the MIM feedback capacitor. The ENC at ff_hot rose to 411.5 e- (380.0 e- with the follower's bias filtered and a second pole), because the csa no longer filters its own series noise. No fix for either was found in this attempt, so the follower was not committed.

## Four pole-zero units on the integrator's summing node still left gain_detector missed

With the pole-zero outputs on the csa's reset gate, four pole-zero units, C1 halved and the csa's input branch at 30 uA (attempt 2 in the attempt record "Gain against detector capacitance"), the gain at 2 and 10 pF moved +3.20 and -5.49% at tt, +1.96 and -3.55% at ss_cold and +4.53 and -7.48% at ff_hot from that at 5 pF (`signoff sim signoff/nespeak.toml gain_detector --corner tt,ss_cold,ff_hot`, commit 8bdc903). Every other figure of that run set was inside its budget.

The cause was the summing node, not the csa's own bandwidth. Above the integrator's loop bandwidth the summing node looked like a resistance of about 1 / (C1 w_t), so csa_out drove N Cf through it, the csa's mid-band loop gain was its gm times that resistance, and part of each hit's charge stayed on the detector for several hundred ns. In a scratch copy of the gain_detector deck at tt, the four capacitors returned to vss instead of the summing node took csa_out's 90% time at 2, 5 and 10 pF from 46, 230 and 444 ns to 85, 166 and 293 ns. The fix was two pole-zero units and a slower integrator (a 1.5 pF Miller capacitor with a 100 kOhm nulling resistor), with the ENC paid by a 3 uA integrator tail and a wider fold sink (attempt 3, commit 41412a3), which met the row at -2.07% or better.

## A small drop below vdd at the integrator clipped the pulse, and a large one needed a noisy correction

For the supply-following shaper (attempt 3 in the attempt record "Supply rejection", built on the eight-unit front end), the integrator's reference was first set 0.21 V below vdd and the gain stage's return resistor went to vdd. The integrator output rises by about 29 mV/fC for a hit, so it clipped at the supply, and the gain at tt fell from 35.72 mV/fC at 1 fC to 29.07 mV/fC at 16 fC (`signoff sim signoff/nespeak.toml gain --corner tt`). With the return on vdd and a supply term of zero, sh_out rests at -(G - 1) times the drop plus R3 times the correction current, so a drop of 0.7 V needed 1.1 uA in the correction device. Through a 420 kOhm degeneration that raised the ENC at ff_hot to 461.3 e- (`signoff sim signoff/nespeak.toml noise --corner ff_hot`). The return then went to a follower of the reference chain, which left about 80 nA to the correction. In that attempt the bench's injection capacitor, returned to ground, held supply_gain near 10 dB and raised one edge in supply_step at ss_cold, and held_peak was missed at ff_hot.

## R1 on vss hid the front end's own supply gain behind the injection capacitor

When the supply-following shaper was carried onto the two-unit front end (attempt 4 in the attempt record "Supply rejection"), R1 (xintegrator_resistor) was first left on vss, as in attempt 3. On this front end R1 is 6.1 MOhm (l=6652) against a C1 of 69 fF, so its body capacitance is large against C1. supply_ac gave 1.97, 2.59 and 2.69 dB at tt, ss_cold and ff_hot, and supply_step raised no edge (`signoff sim signoff/nespeak.toml supply_ac supply_step --corner tt,ss_cold,ff_hot`). A copy of the supply_ac deck with the injection source returned to vdd gave 12.17, 11.64 and 12.72 dB, and the injection capacitor alone (vdd held still, 1 V ac on the injection source) 10.43, 9.05 and 11.88 dB. R1's body capacitance took a charge from the summing node, against vdd, of the opposite sign to the one the injection capacitor put on in, so the bench read the difference of two charges of nearly the same size, and without the bench's capacitor the front end had 12 dB of its own. R1 was moved over an n-well on vdd, which gave 1.30, 1.38 and 1.30 dB with the injection source on vdd and 10.75, 10.50 and 11.12 dB in the unchanged bench.
