# peak

## Mirror-loaded OTA starved above 1 V of input

The first peak_core and hold_buffer used an nmos pair with a pmos mirror load. The kit's pfet_01v8 needs 0.9 to 1.2 V of gate drive at 0.25 uA, so the pair drains sat near 0.6 V at ss_cold and the pair went into triode for inputs above about 1 V. Both OTAs are now folded cascodes with self-biased pmos sources and cascodes, which keep the pair drains within 0.25 V of vdd.

## Gate compensation held the charging device on past the peak

A series resistor and capacitor at the charging gate gave 45 deg at both loop points, but the capacitor stored the gate drive of the rising edge. The gate then needed about 0.3 us to return after the input turned, and the hold overshot by 10 to 30 mV. The zero now comes from 50k in series with the hold capacitor, and only 50 fF remains at the gate. The held error at tt fell to 3 mV or less.

## Bleed leaked with the switch off

A minimum nmos switch under the bleed stack still passed about 150 pA at tt, which is 1.7 mV of droop in 20 us. Switching the bleed gate instead kicked the middle of the stack 0.25 V below ground, where the top device conducted 40 pA. The gate is now switched and the stack middle is clamped to vss while the bleed is off. Droop with the bleed off is now below 0.03 mV at ff_hot.

## Long-channel bins fail the ss model check

nfet_01v8 at w=0.42 l=20 and pfet_01v8 at w=1 l=20 give a negative Pclm at the ss corner. With the model check off, ngspice ran on and reported a singular matrix at ss_cold. Lengths of 15 um or less are used instead.

## Gate capacitance traded one loop point against the other

The peak_core loop runs through the OTA output resistance at the charging gate, so the bleed point crossed over above the gate pole while the 3 uA point crossed over above the hold zero. The gate capacitor moved both crossovers together, and no value gave 45 deg at both points at every corner. The gate is now loaded by a 8 nA pair that pulls it toward the gate voltage of a replica pmos carrying a copy of the bleed current. The pair sets the gate resistance near 15 MOhm at the bleed point, so that loop becomes a single integrator, and saturates once the charging current is large, so the 3 uA loop is unchanged. Because the replica sets the zero-error gate level, the static error stays below 0.7 mV at every corner with no width trim.

## Mirror trim held only at the typical corner

Both OTAs used a 5 to 10% narrow mirror output to cancel the drain voltage difference between the mirror diode and the output node. The gate voltage moves by 0.7 V across the corners, so the offset reached -5 to +6 mV at ss_cold and ff_hot. Both mirrors are now wide-swing cascodes of equal width. In hold_buffer a remaining ff_hot offset of about +4.5 mV comes from the pull-down boost, whose level-shift current (up to 20 nA) leaves the push gate only when the pmos threshold allows it.

## Large pmos cascodes added a pole near the 3 uA crossover

The w=8 l=1 pmos cascodes of the peak_core OTA put about 60 fF on each fold node, which cost about 5 deg at the 3 uA point. They are now w=4 l=0.5 with the same W/L, as is the bias diode that they copy.

## Gate capacitance sets the peak overshoot

A larger gate capacitor lowers the 3 uA crossover and helps its margin, but slows the gate's return to off after the peak. At tt the held error of a 32 mV hit rose from 5 to 9 mV as the capacitor went from 50 to 84 fF. The 60 fF now used is a compromise between the ff_hot margin and the overshoot.

## Widening the bleed stack gave little current

Widening the three l=15 bleed devices from 0.42 to 0.7 um raised the bleed only from about 0.3 to 0.33 nA at tt (0.41 nA at ff_hot), because the narrow bin carries more current for its width. Reaching 0.5 nA needs a shorter stack, which was left for later.
