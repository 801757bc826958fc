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
