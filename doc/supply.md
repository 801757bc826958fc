# Supply gain of each block

These are the block gains of the supply attempts 3 and 4 (attempt record "Supply rejection"), which were not kept: the landed front end is that of commit 4065442, whose gain from vdd to sh_out is 25.5 to 26.5 dB. The design described here is the one to land once held_peak has margin at ff_hot.

The detector's cathode is on vdd and the csa's input pmos has its source on vdd, so the csa input follows vdd. Every block up to the gain stage is built to follow vdd by a fixed ratio, and the gain stage cancels it.

| Block | Node | Intended gain from vdd |
|---|---|---|
| csa | csa_out | 1 |
| integrator | integrator | 1 |
| passive pole | pole | 0.818 (-1.74 dB) |
| gain stage | sh_out | 0, as 5.5 x 0.818 - 4.5 |
| baseline holder | corr | 0 above its 400 Hz crossover |

## Measured gains

Gains are in dB, as the largest value from 1 kHz to 10 MHz and the value at 300 kHz, at tt / ss_cold / ff_hot. They come from ngspice .ac decks built on benches/supply_ac.sp (the same board, front end, threshold and peak detector load, and the corners' model headers of the sign-off runs), kept out of the repository. The decks are listed below the tables.

### Two-unit front end (attempt 4)

Measured on the netlists of branch supply_attempt4, in copies of the run folders of `signoff sim signoff/nespeak.toml supply_ac --corner tt,ss_cold,ff_hot`.

| Block | Node | Largest (dB) | At 300 kHz (dB) | Deck |
|---|---|---|---|---|
| csa in the front end | csa_out | 0.98 / 2.46 / 1.06 | -0.04 / 0.30 / -0.49 | B |
| front end | sh_out | 1.33 / 1.40 / 1.35 | -1.81 / 0.18 / 0.62 | B |
| front end with R1 on vss | sh_out | 12.17 / 11.64 / 12.72 | | B |
| front end with the bench's injection capacitor | sh_out | 10.98 / 10.71 / 11.34 | 10.97 / 10.30 / 11.08 | D |
| injection capacitor alone | sh_out | 10.63 / 9.22 / 12.08 | 10.33 / 8.09 / 12.08 | E |

Deck D gave the same figures as the sign-off command. The row with R1 on vss was measured before the follower and the integrator sink were cut for power (attempt record, attempt 4).

### Eight-unit front end (attempt 3)

Measured on a working copy of the eight-unit front end (commit 6e55fae on branch supply_attempt), which was not landed.

| Block | Node | Largest (dB) | At 300 kHz (dB) | Deck |
|---|---|---|---|---|
| csa before this change | csa_out | 4.07 / 3.73 / 4.65 | | A |
| csa | csa_out | 0.96 / 2.46 / 1.03 | | A |
| csa in the front end | csa_out | 0.97 / 2.46 / 1.03 | -0.02 / 0.32 / -0.34 | B |
| integrator in the front end | integrator | 1.79 / 1.87 / 2.17 | 0.31 / -0.99 / 0.92 | B |
| pole in the front end | pole | -0.82 / -0.92 / -0.25 | -1.07 / -1.70 / -0.53 | B |
| gain stage in the front end | sh_out | 1.46 / 1.49 / 1.55 | -1.34 / 0.03 / 0.17 | B |
| baseline holder in the front end | corr | -36.4 / -19.0 / -34.3 (at 1 kHz) | | B |
| integrator, ideal input | integrator | 1.10 / 1.22 / 1.01 | 0.66 / 0.73 / 0.50 | C |
| pole, ideal input | pole | -1.11 / -1.09 / -1.16 | -1.12 / -1.09 / -1.22 | C |
| gain stage, ideal input | sh_out | 1.57 / 1.57 / 1.70 | -3.93 / -3.57 / -4.14 | C |
| front end with the bench's injection capacitor | sh_out | 9.55 / 9.57 / 9.86 | 9.38 / 9.56 / 9.08 | D |
| injection capacitor alone | sh_out | 9.27 / 8.23 / 10.20 | | E |

The discriminator was not measured, because its output is a logic level.

Decks:

- A: the csa alone with the bias block, the board's detector and its 50 fF injection capacitor returned to vdd, 15 fF from csa_out to ground and 1.34 pF from csa_out to vdd in place of the pole-zero capacitors, whose far side follows vdd.
- B: the supply_ac deck with the injection source returned to vdd (`vinj inj_source vdd 0`), so that every capacitance on in follows vdd.
- C: the shaper, baseline holder and discriminator with csa_out driven as vdd less its operating drop (0.733, 0.948 and 0.594 V), so that the shaper's input follows vdd exactly.
- D: the supply_ac deck unchanged. On the eight-unit front end `signoff sim signoff/nespeak.toml supply_ac --corner tt,ss_cold,ff_hot` gave the same 9.549, 9.566 and 9.859 dB.
- E: the supply_ac deck with vdd held still and an ac source of 1 V on the injection source, which is what the bench's vdd source applies across the 50 fF capacitor.

## Causes of the remaining gain

The bench's 50 fF injection capacitor returns to a source on ground, so a step or a sine on vdd moves in against it and injects 50 fF times the supply change as charge. The channel amplifies that charge like a hit (deck E), and this alone sets the bench's figure. A 10 mV step is 0.5 fC, which gave 18 mV at sh_out at ss_cold on the eight-unit front end. On the two-unit front end sh_out rose 21.6, 20.0 and 19.9 mV above its level before the step at tt, ss_cold and ff_hot, and the discriminator fired at tt and ss_cold (waveforms of `signoff sim signoff/nespeak.toml supply_step --corner tt,ss_cold,ff_hot`). In copies of those run folders with the injection source returned to vdd (`vinj inj_source vdd pwl(...)`), no edge came before the hit, sh_out moved at most 10.4, 10.7 and 9.8 mV, and the hold moved by +0.33 and -0.50, +0.31 and -0.40, and +0.31 and -0.58 mV in the 2 us after the held steps (read from the waveforms).

With the capacitor on vdd the front end peaks near 3 MHz, at +1.5 dB on the eight-unit front end and +1.3 to +1.4 dB on the two-unit one. Two causes were found on the eight-unit front end:

- The gain stage's Miller capacitor ties sh_out to its pullup gate, which follows vdd, above the stage's crossover. A 0.45 pF Miller capacitor took the peak of deck C to +1.1 to +1.3 dB and 0.15 pF raised it to +2.9 to +3.1 dB (with R1 also drawn over vdd).
- csa_out lags vdd by about 2% in quadrature from 300 kHz to 1 MHz, from the capacitance of csa_out to ground, and the integrator multiplies that error by its charge gain of 4.8.

At ss_cold the csa follows vdd by 2.46 dB at 1 kHz. The pmos cascode bias (xpcascode_diode on xpcascode_sink) needs about 1.85 V at ss_cold, so xpcascode_sink leaves saturation with pcascode_gate at 0.23 V, and that gate follows vdd by only 0.41 below the corner of its 0.8 pF capacitor. The shaper's gain is low at 1 kHz, so this does not reach sh_out.

On the eight-unit front end R1 (xintegrator_resistor) had its body on vss, and deck B with R1 over an n-well on vdd gave the same largest gain (1.46, 1.48 and 1.56 dB) and -1.98, 0.46 and -1.07 dB at 300 kHz. On the two-unit front end R1 is four times longer and C1 a quarter of its size, and R1 on vss gave the front end 12 dB of its own, so R1 is drawn over vdd there.
