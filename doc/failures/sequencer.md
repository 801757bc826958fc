# Sequencer failures

## Pile-up under one discriminator pulse

The sequencer set pileup only on a rising edge of the synchronised disc in wait or ready. Two 8 fC hits 2 us apart keep the shaper above the threshold from the first hit until after the second, so disc rose once, pileup stayed low and the second hit was lost without a flag.

A count of disc's high time was tried first. pileup rose when the synchronised disc had been high on 43 consecutive clock edges in wait or ready, which flags every disc pulse of 4.3 us or more and none of 4.2 us or less. The count was chosen from the disc pulse widths of the whole channel below, measured at vdd/2 with a development deck (16 fC alone, 8 fC alone, two 8 fC hits 2 us apart, 4 fC alone) run by `signoff sim` at tt, ss_cold and ff_hot with the detector at 4.5, 5 and 5.5 pF, on the analog blocks of commit 757b4bb with peak_core as its schematic. The deck is not part of the repository.

| Corner | Detector | 16 fC alone | 8 fC alone | Two 8 fC, 2 us apart | 4 fC alone |
|---|---|---|---|---|---|
| tt | 4.5 pF | 3.045 us | 2.613 us | 4.560 us | 2.140 us |
| tt | 5 pF | 3.023 us | 2.631 us | 4.566 us | 2.162 us |
| tt | 5.5 pF | 3.011 us | 2.647 us | 4.571 us | 2.192 us |
| ss_cold | 4.5 pF | 4.004 us | 3.349 us | 5.300 us | 2.703 us |
| ss_cold | 5 pF | 3.972 us | 3.349 us | 5.285 us | 2.713 us |
| ss_cold | 5.5 pF | 3.941 us | 3.351 us | 5.272 us | 2.723 us |
| ff_hot | 4.5 pF | 2.191 us | 2.003 us | 3.978 us | 1.724 us |
| ff_hot | 5 pF | 2.227 us | 2.045 us | 4.006 us | 1.750 us |
| ff_hot | 5.5 pF | 2.264 us | 2.084 us | 4.041 us | 1.792 us |

The longest lone pulse was 4.00 us (16 fC at ss_cold, 4.5 pF) and the shortest double at tt 4.56 us, so the count caught the double at tt and ss_cold. At ff_hot the double lasted 3.98 to 4.04 us, shorter than the lone 16 fC pulse at ss_cold, so no single count could flag it without also flagging that lone hit, and the pileup bench (`signoff sim signoff/nespeak.toml pileup --corner tt,ss_cold,ff_hot` on commit 418e648) missed the flag at ff_hot.

The pulse widths scale with the shaper's time constants, which are products of res_high_po and cap_mim_m3_1 and move by about 25% either way over the corners, while a count of clock cycles does not move. The count was replaced by pulse_timer, a ramp of the same res_high_po and cap_mim_m3_1 that disc charges and a switch empties once disc falls. long_pulse enters the sequencer through its own two-flop synchroniser, and its rise sets pileup in wait and ready as a rise of disc does.

The first timer sensed the ramp with a kit inverter (3 MOhm into 2 pF). On commit 594027a the pileup bench flagged the double at tt, ss_cold and ff_hot (timer 3.92, 4.39 and 3.22 us), but the crossing corners (`signoff sim benches/crossings.toml pileup --corner ss_cold_high_vdd,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high --samples 0`) missed two cases. At ff_hot_rc_high the timer took 5.47 us, as long as the double (5.47 us), because the inverter's threshold moves from 0.42 vdd at ss and -40 C to 0.45 vdd at ff and 85 C, which lengthens the delay at hot against the shaper's pulse. At ss_cold_rc_low disc fell for 16 ns between the two hits, the switch emptied the ramp, and neither the timer nor the synchroniser saw the gap, so nothing was flagged.

The timer now compares the ramp with five twelfths of the supply, from a res_high_po divider, in a copy of the discriminator's circuit on a bias current of its own, and the switch empties the ramp through 75 kOhm (150 ns), so a gap of a few tens of ns takes little from the ramp. The ramp resistor is 2.6 MOhm. The pileup bench at every corner (`signoff sim benches/crossings.toml pileup --corner tt,ss_cold,ff_hot,ss_cold_high_vdd,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high --samples 0` on commit 6ce8e18) gave these figures.

| Corner | disc, 16 fC alone | timer delay | disc, two 8 fC | Flags on the lone hit | Flags on the double before ready falls | Flag cleared at re-arm |
|---|---|---|---|---|---|---|
| tt | 3.02 us | 3.69 us | 4.61 us | 0 | 1 | 1 |
| ss_cold | 3.97 us | 4.37 us | 5.33 us | 0 | 1 | 1 |
| ff_hot | 2.23 us | 3.08 us | 4.04 us | 0 | 1 | 1 |
| ss_cold_high_vdd | 3.89 us | 4.36 us | 5.27 us | 0 | 1 | 1 |
| ff_hot_low_vdd | 2.22 us | 3.03 us | 4.05 us | 0 | 1 | 1 |
| ss_cold_rc_low | 2.17 us | 2.89 us | 1.96 us, then 16 ns low | 0 | 1 | 1 |
| ff_hot_rc_high | 4.04 us | 5.01 us | 5.47 us | 0 | 1 | 1 |

The delay lies 0.40 us or more above the lone 16 fC pulse and 0.45 us or more below the double at every corner. The timer cannot catch a second hit whose merged pulse ends before the ramp trips. A lone hit above 16 fC whose pulse outlasts the ramp reads as pile-up. The margins were not checked under mismatch or at the detector's 4.5 and 5.5 pF. The comparator and its divider draw about 3 uA, which took the idle power at tt from 88.4 to 94.8 uW (`signoff sim signoff/nespeak.toml power --corner tt`).

The flag comes up to 3.2 us after ready, so a microcontroller that must discard piled-up readings reads pileup no sooner than 3.5 us after ready and before it raises ack. The first run of the double hit used the channel bench's microcontroller, which raises ack 1.5 us after ready, and the sequencer left ready before the count ended, so pileup never rose at tt. The pileup bench raises ack 4 us after ready. In its first cut the double came 6 us after the lone hit, and the microcontroller's delayed copy of the first ready was still high when the second ready rose, so ack answered it at once. The double now comes 10 us after the lone hit.

## Flow constraints missed the timer's input

The first CI run after long_pulse was added (commit 52abf8a) stopped the flow bench with "timing is not fully constrained", because the constraints listed rst_n, disc and ack as the asynchronous inputs and not long_pulse. long_pulse now has the same 10 ns bound and no hold check, and the flow bench gave 6.766 ns of setup slack, 0.207 ns of hold slack and no violations (`signoff sim signoff/nespeak.toml flow`).
