# shaper

## Gain resistor returned to the integrator reference

The gain stage's feedback divider first returned to the same reference node as the charge integrator's non-inverting input. Signal current in that resistor moved the reference and closed a positive loop around the whole filter, which showed as a slow integrator and a 60 % undershoot after 16 fC. The divider now returns to its own reference diode with a bypass capacitor.

## Output noise dominated by bias and resistor terms

At tt the output noise gives 533 e- against 207 e- from the input device. The folding sink, the 1 Mohm filter resistor in the csa PMOS bias line, the gain resistor and the fixed current source at the gain stage's summing node together contribute more than the input device. Removing the bias filter resistor made it worse, because the mirrored reference noise then reaches the folding branch unfiltered.

## References rebuilt on half the supply

With the new csa reset the pole-zero copy sinks from the summing node to vss, so the integrator reference no longer has to sit above the csa output. The reference is now half the supply from a resistor divider, filtered by 3 Mohm and 20 pF because its noise sees the integrator's noise gain. The gain resistor returns to a divider between the rails instead of a diode node, so its signal current cannot move a reference, and the fixed PMOS source at the gain node is gone. Its noise, times the 3 Mohm feedback resistor, was the largest shaper term.

## Gain stage noise after the last pole

With both RC poles in front of the gain stage, the stage's own input and resistor noise reached sh_out unfiltered. The second pole is now a capacitor across the feedback resistor of the gain stage, so that noise is filtered like the signal.
