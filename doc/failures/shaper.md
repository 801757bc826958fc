# shaper

## Gain resistor returned to the integrator reference

The gain stage's feedback divider first returned to the same reference node as the charge integrator's non-inverting input. Signal current in that resistor moved the reference and closed a positive loop around the whole filter, which showed as a slow integrator and a 60 % undershoot after 16 fC. The divider now returns to its own reference diode with a bypass capacitor.

## Output noise dominated by bias and resistor terms

At tt the output noise gives 533 e- against 207 e- from the input device. The folding sink, the 1 Mohm filter resistor in the csa PMOS bias line, the gain resistor and the fixed current source at the gain stage's summing node together contribute more than the input device. Removing the bias filter resistor made it worse, because the mirrored reference noise then reaches the folding branch unfiltered.

## References rebuilt on half the supply

With the new csa reset the pole-zero copy sinks from the summing node to vss, so the integrator reference no longer has to sit above the csa output. The reference is now half the supply from a resistor divider, filtered by 3 Mohm and 20 pF because its noise sees the integrator's noise gain. The gain resistor returns to a divider between the rails instead of a diode node, so its signal current cannot move a reference, and the fixed PMOS source at the gain node is gone. Its noise, times the 3 Mohm feedback resistor, was the largest shaper term.

## Gain stage noise after the last pole

With both RC poles in front of the gain stage, the stage's own input and resistor noise reached sh_out unfiltered. The second pole is now a capacitor across the feedback resistor of the gain stage, so that noise is filtered like the signal.

## Pole-zero capacitor ratio moved over the capacitor corners

The pole-zero capacitor was one 25.5 um square against the 9 um square of Cf. The kit's cap_mim_m3_1 adds a width offset to each side (0.15 um typical, 0.245 um at cap high, 0.055 um at cap low), so the ratio was 7.86 at typical, 7.76 at cap high and 7.97 at cap low, against a current ratio of 7.99 in the copy of the reset. With the reset mirror fixed (see the csa notes), the largest deviation of sh_out from its level before the hit, 7 to 9.9 us after hits of 0.8 to 16 fC, was 0.64% of the peak at tt, 0.93% at ss_cold and 0.45% at ff_hot (`signoff sim signoff/nespeak.toml gain --corner tt,ss_cold,ff_hot`). The capacitor is now eight units equal to Cf, so the offset cancels in the ratio, and the tail fell to 0.46%, 0.58% and 0.42%. C1 was widened from 11.2 to 11.4 um to bring the gain back to 40.0 mV/fC at tt.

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
