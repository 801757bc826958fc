# gm-C shaper

The specification asks for a CR-RC2 gm-C shaper. The shaper in the channel is active RC. A pole-zero copy of the csa reset delivers the hit's charge to a charge integrator, a passive RC pole follows, and a non-inverting gain stage with a feedback capacitor gives the last pole. Each gm-C shaper below was run in place of it, in a copy of the repository whose shaper cell held the gm-C subcircuit under the name shaper. Neither met every row that the active-RC shaper meets, so the active-RC shaper stays in the channel.

## Attempt 1

The first gm-C shaper dropped the charge integrator. The pole-zero copy fed a summing node with a CR resistor to its own reference, and two lossy integrators of degenerated transconductor units followed. With no virtual ground the summing node moved only 6 mV/fC, and the noise of the CR resistor and of every transconductor after it was not divided by any charge gain. ENC was 424, 472 and 464 e- at tt, ss_cold and ff_hot, and at ss_cold the gain fell to 18 to 22 mV/fC. The design, the command and the figures are in the design failure notes of the shaper, section "A gm-C shaper doubled the shaper's noise".

## Attempt 2

### Design

The second attempt kept the charge gain ahead of the filter. The pole-zero copy and the charge integrator are those of the active-RC shaper, and the two filter poles after the integrator are gm-C lossy integrators. The capacitor across the gain stage's feedback resistor, which it needs for stability, leaves a third and faster pole there. The netlist is kept as the subcircuit shaper_gmc.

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
