# gm-C shaper

The specification asks for a CR-RC2 gm-C shaper. The shaper in the channel is active RC. A pole-zero copy of the csa reset delivers the hit's charge to a charge integrator, a passive RC pole follows, and a non-inverting gain stage with a feedback capacitor gives the last pole. Each of the three gm-C shapers below was run in place of it, in a copy of the repository whose shaper cell held the gm-C subcircuit under the name shaper. None met every row that the active-RC shaper meets, so the active-RC shaper stays in the channel.

## Attempt 1

The first gm-C shaper dropped the charge integrator. The pole-zero copy fed a summing node with a CR resistor to its own reference, and two lossy integrators of degenerated transconductor units followed. With no virtual ground the summing node moved only 6 mV/fC, and the noise of the CR resistor and of every transconductor after it was not divided by any charge gain. ENC was 424, 472 and 464 e- at tt, ss_cold and ff_hot, and at ss_cold the gain fell to 18 to 22 mV/fC. The design, the command and the figures are in the design failure notes of the shaper, section "A gm-C shaper doubled the shaper's noise".

## Attempt 2

### Design

The second attempt kept the charge gain ahead of the filter. The pole-zero copy and the charge integrator are those of the active-RC shaper, and the two filter poles after the integrator are gm-C lossy integrators. The capacitor across the gain stage's feedback resistor, which it needs for stability, leaves a third and faster pole there. Its netlist was replaced by that of attempt 3 and is described here in full.

| Stage | Built from | Gain | Pole |
|---|---|---|---|
| charge integrator | nmos pair, 2 uA, C1 of 0.66 pF and R1 of 550 kOhm in feedback | 8 Cf / C1 | R1 C1 |
| first lossy integrator | four input units into p1, two loss units, 9 um square capacitor | -2, units | C / Gm |
| second lossy integrator | one input unit into p2, one loss unit, 5.5 um square capacitor | -1, units | C / Gm |
| gain stage | the active-RC gain stage with a nulled Miller capacitor | about 5, resistor ratio | R3 C3, near 0.25 us |

Every transconductor is one unit: a 0.5 uA tail, 800 kOhm of res_high_po in each source, an nmos pair of w=4 l=1 and a pmos mirror of w=16 l=1 with 400 kOhm in each source. The loss units of the first integrator are two units on shared nodes, so that a stability probe opens both. The signal drives the output side of every input pair, because the mirror side has too little drain room at ss_cold once its source follows the input. The integrator reference was raised from half the supply to 0.6 vdd to give the unit tails room, and the integrator's pmos mirror was widened to keep its pair saturated at that level. A degenerated sink shifts p2 down by about 0.15 V, so the gain stage's input pair stays saturated at ss_cold. The baseline correction enters the gain stage as before.

Three problems were met and fixed on the way. The unit tails move with the signal and couple into their bias and reference gates. While the filter shared the integrator's bias diode and divider, that path closed a second loop around the integrator, which showed as a loop gain whose phase rose through 180 degrees. The filter now has its own bias diode and divider. The gain stage had 16 to 44 degrees of margin at tt until a 120 kOhm resistor was put in series with its Miller capacitor. With the signal on the mirror side of the input pairs, p1 lost 10% and p2 24% of their gain at 16 fC at ss_cold, and the output gave 25.2 mV/fC. With the signal on the output side, p1 stayed within 2%, and the rest of the loss came from the gain stage's input pair, which the shift of p2 removed.

### Figures

All figures come from `signoff sim signoff/nespeak.toml gain noise stability trigger --corner tt,ss_cold,ff_hot --samples 0 -j 2`, run on the copy. The stability bench had two rows added for the new loops (the loss units' gates, xa_loss_pairn1 and xb_loss_pairn), and it ran with peak_core from its schematic, because the peak_core layout script did not build the cell from its current schematic at the time. The active-RC figures are from the same command on the repository as it stands, except stability, which is the figure that the repository carried.

| Figure | Limit | tt | ss_cold | ff_hot | active RC, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| enc (e- rms) | at most 450 | 504 | 459 | 562 | 324 / 297 / 376 |
| gain at 1, 4, 16 fC (mV/fC) | 34 to 46 | 41.5, 40.9, 39.5 | 37.9, 37.5, 36.8 | 45.3, 44.7, 42.3 | 40.0 to 40.2 / 36.3 to 38.0 / 44.6 to 44.9 |
| tail (%) | within 1 | 0.50 | 0.60 | 0.43 | 0.46 / 0.58 / 0.42 |
| stability_shaper (deg) | at least 45 | 49.6 | 54.1 | 47.5 | 50.6 / 52.0 / 49.5 |
| shot_ratio | at least 1 | 2.99 | 2.69 | 2.87 | 3.15 / 2.96 / 3.31 |
| trigger sigma_mv | no growth | 3.35 | 2.79 | 4.08 | 2.09 / 1.73 / 2.70 |
| trigger rice_mv | no growth | 17.57 | 14.65 | 21.36 | 11.15 / 9.23 / 14.38 |
| peaking time at 1 fC (us) | | 1.08 | 1.12 | 1.02 | 1.00 / 1.05 / 0.93 |
| shaper supply current (uA) | 10 | 11.9 | 10.9 | 12.6 | 7.1 at tt |

The loop margins of the stability bench, in degrees:

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge integrator | 49.6 | 54.1 | 47.5 |
| gain stage | 76.6 | 83.9 | 70.7 |
| first lossy integrator | 87.8 | 92.4 | 85.7 |
| second lossy integrator | 80.0 | 84.2 | 77.3 |

The peaking time is read from the gain bench's waveform, and the supply current from an operating point of the gain bench with a 0 V source in the shaper's supply. The shaper's share of the noise at tt, from the per-device spectra of the noise bench integrated from 100 Hz to 100 MHz and summed in quadrature, was 421 e- against 168 e- for the active-RC shaper.

| Source at tt | e- rms |
|---|---|
| second lossy integrator, loss unit | 208 |
| second lossy integrator, input unit | 204 |
| first lossy integrator, four input units | 183 |
| first lossy integrator, two loss units | 130 |
| gain stage | 92 |
| charge integrator pair, each device | 87, 80 |
| charge integrator R1 | 86 |
| p2 shift sink and its resistor | 40, 54 |

### Why it misses

The attempt meets gain, tail, stability and shot noise at the three corners. It misses enc at every corner, and the trigger's sigma_mv and rice_mv grew by 50 to 60% at every corner.

The cause is the headroom at ss_cold. At 1.62 V and -40 C the kit's pfet_01v8 needs a gate-source voltage of 1.05 V for 0.25 uA at w=16 l=1, and the nfet_01v8 pair needs 0.6 V. Under the pmos mirror diode the pair drains sit near 0.45 V, so with the reference at 0.97 V the pair sources sit near 0.3 V, the input degeneration gets 0.2 V and the unit tails sit at 0.11 V, at their saturation voltage. The mirror degeneration gets 0.1 V. Each unit is therefore linear over only about 0.2 V either way, and C1 had to grow from 0.27 to 0.66 pF to keep v1 inside that range, which took the charge gain from 30 down to 12 mV/fC before the first transconductor.

The noise of a unit is set by its degeneration and by its mirror. The mirror carries the same current as the pair with only half the degeneration drop, so its resistors and devices gave more noise than the input degeneration (66 e- against 52 e- for one input unit of the first integrator at tt, 92 e- for the whole unit). Behind the reduced charge gain, every unit costs about as much as the active-RC shaper's whole filter, whose 150 kOhm pole resistor gave 21 e- and whose gain stage gave 107 e-. A further run with every transconductor unit at twice the current (1 uA tails, half the resistors, twice the devices and capacitors) drew 16.0 uA in the shaper and still gave 434 e- at tt and 494 e- at ff_hot, with sigma_mv of 3.01 and 3.73 and the gain not retuned (`signoff sim signoff/nespeak.toml gain noise trigger --corner tt,ff_hot --samples 0 -j 2` on that variant).

A gm-C shaper that meets the rows at 1.62 V and -40 C needs transconductors without a pmos diode under the signal path, or more supply than the specification allows. The plan does not have such a transconductor, so the active-RC shaper stays.

## Attempt 3

### Design

The third attempt keeps the pole-zero copy and the charge integrator of the active-RC shaper unchanged (C1 of 0.28 pF, about 16 mV/fC at the peak of v1), and builds both filter poles from transconductors that have no pmos diode anywhere in the signal path. Each transconductor is an nmos pair with a resistor in each source and a common tail. The signal drives the side whose drain goes to vdd, and only the other side's drain reaches the filter node, so the filter node sees the pair's current through the tail and never a mirror. A degenerated pmos current source feeds each filter node, and a degenerated nmos diode on the node is the loss transconductor, which also sets the node's level. The netlist is the subcircuit shaper_gmc, kept as it was run. Its pole-zero copy is that of the csa before the reset resistor was added (Charge amplifier failures, "Reset without a res_high_po resistor"), so it matches the csa of commit 7bfb0e0 and not the present one.

| Stage | Built from | Gain | Pole |
|---|---|---|---|
| charge integrator | that of the active-RC shaper | 8 Cf / C1 | R1 C1 |
| first lossy integrator | two pair units from v1 into node first, seven 0.5 uA pmos sources, one loss diode with 300 kOhm, 0.8 pF | about 2, non-inverting | C / Gm of the loss diode |
| second lossy integrator | one pair unit from first into node second, three pmos sources, one loss diode with 300 kOhm, 0.8 pF | about 1, non-inverting | C / Gm of the loss diode |
| gain stage | the active-RC gain stage from node second, 3 MOhm with 0.13 pF, return of 2 MOhm at 0.49 vdd | about 3.3 | R3 C3, near 0.4 us |

A pair unit has a 2 uA tail of four w=4 l=4 units, 150 kOhm in each source and w=16 l=1 devices. A pmos source unit is a w=4 l=2 device over 500 kOhm (0.25 V). The fixed gate of each pair sits about 0.12 V above the rest level of its signal, so that the signal side starts below half the tail and the unipolar hit moves it through the linear middle of the pair. The first pair's reference is the integrator's reference plus a 0.5 uA unit through 250 kOhm, and the second pair's reference is a replica of the first loss diode carrying 1 uA behind a 100 kOhm resistor, so both offsets scale with the resistor corner. The filter has its own sink diode and reference dividers, and every bias and reference node of the filter is filtered through 20 MOhm.

At tt the rest levels are 0.93 V (v1), 0.97 V (first) and 0.64 V (second), and at ss_cold the tails of the two pairs sit at 0.15 V and 0.23 V. The loops of the design are the charge integrator, the gain stage and the two loss diodes. The stability bench had two rows added for the loss diodes (gates of xfirst_loss and xsecond_loss, named "shaper first loss" and "shaper second loss").

### Problems met and fixed

The first sizing (w=4 l=1 pairs, w=1 l=4 tail units, offsets of 0.2 to 0.3 V) left the tails at 0.09 to 0.10 V at ss_cold, out of saturation. A tail without output resistance no longer carries the signal side's current to the output side, so the second stage's gain fell to 0.4 and rose with the amplitude, and the gain at ss_cold ran from 19.7 mV/fC at 1 fC to 30 mV/fC at 16 fC. Wider tail units and pair devices, and offsets of about 0.12 V, which the 0.26 V swing of v1 allows, made the gain flat within 4% at tt and 11% at ss_cold. Raising the integrator's reference to 1.15 V to give the tails more room pinned the charge integrator at ss_cold, so its reference stays near 0.93 V.

The first noise run gave 631 e- at tt. Every bias current of the filter enters a filter node at DC, so the noise of the bias chain reaches the output with the filter's DC gain, and it showed as 336 e- from the sink that feeds the pmos source reference and 279 e- from the 2 MOhm filter resistor of the tail bias. Filters of 20 MOhm with 40 pF on the tail and pmos source gates, 20 MOhm on the two pair references and four units in the pmos source reference brought the figure to 402 e-. The gain stage then had 40.3 degrees at tt with 0.05 pF across its feedback resistor, and 0.13 pF gave the margins below, at the cost of a slower third pole.

### Figures

All figures come from `signoff sim signoff/nespeak.toml gain noise stability trigger --corner tt,ss_cold,ff_hot --samples 0 -j 2`, run on a copy of commit 29c24a5 whose shaper cell held shaper_gmc under the name shaper, with the two stability rows added. The active-RC figures are from the same command on commit 7bfb0e0. The peaking time is read from the gain bench's waveform at 1 fC, from the injection edge to the peak, and the supply current from an operating point of the gain bench with a 0 V source in the shaper's supply, for both shapers.

| Figure | Limit | tt | ss_cold | ff_hot | active RC, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| enc (e- rms) | at most 450 | 391 | 400 | 426 | 324 / 298 / 375 |
| gain at 1, 4, 16 fC (mV/fC) | 34 to 46 | 41.7, 41.3, 40.2 | 43.0, 41.9, 38.8 | 43.7, 43.4, 41.6 | 39.3 to 39.4 / 35.4 to 35.7 / 43.9 to 44.0 |
| tail (%) | within 1 | 0.52 | 0.78 | 0.43 | 0.47 / 0.60 / 0.43 |
| stability_shaper (deg) | at least 45 | 49.9 | 57.2 | 46.7 | 52.6 / 53.9 / 51.6 |
| shot_ratio | at least 1 | 2.23 | -1.31 | -9.19 | 3.15 / 2.95 / 3.30 |
| trigger sigma_mv | no growth | 2.62 | 2.76 | 2.98 | 2.05 / 1.70 / 2.65 |
| trigger rice_mv | no growth | 13.86 | 14.48 | 15.82 | 10.94 / 9.07 / 14.10 |
| trigger margin_mv | at least 0 | 12.2 | 7.8 | 13.7 | 12.2 / 10.6 / 10.2 |
| peaking time at 1 fC (us) | 0.78 to 1.23 | 1.21 | 1.39 | 1.09 | 1.00 / 1.06 / 0.93 |
| shaper supply current (uA) | about 25 | 20.4 | 19.1 | 21.1 | 9.3 / 9.2 / 9.4 |

The loop margins of the stability bench, in degrees:

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge integrator | 70.9 | 75.1 | 66.8 |
| gain stage | 49.9 | 57.2 | 46.7 |
| first loss diode | 91.9 | 92.1 | 91.9 |
| second loss diode | 90.7 | 91.1 | 90.4 |

The shares of the noise at tt, from the per-device noise of the noise bench integrated from 100 Hz to 100 MHz and summed in quadrature, are below. The bias chain includes the shaper's output of the bias cell, whose noise reaches the filter through the tail and pmos source gates.

| Source at tt | e- rms |
|---|---|
| bias chain (bias cell output, filter sink diode and its 20 MOhm resistor, pmos source reference) | 168 |
| tails of the three pair units | 135 |
| charge integrator and pole-zero copy | 111 |
| gain stage | 93 |
| pmos sources | 60 |
| pairs and their degeneration | 50 |
| loss diodes | 42 |
| pair references | 34 |

### Why it misses

The attempt meets enc, gain, tail and stability at the three corners, and the trigger margin stays positive. It misses shot_noise at ss_cold and ff_hot, and its peaking time at ss_cold (1.39 us) is above the plan's range. Its enc is 14 to 34% above the active-RC shaper's, and the trigger's sigma_mv grew by 28%, 62% and 12%.

The shot_noise miss comes from the same cause as most of the excess noise. Each filter node carries bias currents (the pmos sources, the output sides of the pairs, the loss diode) that reach the output with the filter's DC gain, while the active-RC shaper's pole resistor carries none. Their noise, largely the flicker noise of the bias devices, leaves a hump in the output spectrum between the corners of the bias filters and the baseline loop (in the first noise run, 1.9 mV of the 2.2 mV that the pmos source reference sink gave at the output was flicker noise). At ff_hot the output spectrum of the noise bench is 19 to 37 uV/√Hz from 100 Hz to 1 kHz with the leakage and 22 to 58 uV/√Hz without it, against about 3 uV/√Hz from 10 kHz to 100 kHz. The noise bench's second operating point, with the detector's leakage removed, moves v1 by 12 mV and the filter levels by 20 mV, and the hump changes by more than the 2qI term that shot_ratio measures, so ENC without leakage came out above ENC with it. The tails add a further 135 e- because a pair whose output leaves from one side only passes half of its tail noise to the filter node, which a mirror would have cancelled.

A gm-C shaper that meets every row at 1.62 V and -40 C therefore needs filter nodes whose bias currents do not reach the output at DC, as in a fully differential filter with a common-mode loop, or bias filtering well below the baseline loop's 400 Hz, which takes several hundred pF of gate capacitor at these resistor values. The active-RC shaper stays in the channel.
