# Supply rejection

The rows supply_gain (the largest gain from vdd to sh_out from 1 kHz to 10 MHz, at most 0 dB), supply_edges (disc edges after 10 mV steps on vdd while armed, at most 0) and supply_hold (the hold pin's change 2 us after a step while 8 fC is held, within 1 mV) are missed on the channel of this commit. supply_ac gives 25.87, 25.48 and 26.45 dB at tt, ss_cold and ff_hot; supply_step raises one edge at every corner, and the same false ready leaves supply_hold without a value. supply_baseline is met (1.07, 0.44 and 0.89 mV). Each from `signoff sim signoff/nespeak.toml BENCH --corner C`.

The cause is in the design review, section "Review of the application stage": in follows vdd through the input pmos, so csa_out follows vdd by 1 + Cx / Cf (Cx being every capacitance on in that returns to a node that does not follow vdd), and the shaper, referenced to vss, reads that as signal.

## Attempt 1: vdd-following references and a difference amplifier to vbl

Recorded in the shaper's design failure notes, section "Supply-following references through current sinks tripled the ENC". The shaper alone reached +2.1, +2.1 and +1.6 dB, and the ENC rose to 669, 744 and 619 e-.

## Attempt 2: a supply replica at the integrator's plus input

Recorded in the shaper's design failure notes, section "A supply replica at the integrator's plus input left the op-amp's own supply gain". The shaper alone peaked at +10.2, +9.1 and +12.5 dB and the front end at +23.0, +21.2 and +25.6 dB; the ENC at ff_hot was 418 to 459 e-.

## Attempt 3

Not yet made. What the first two attempts and the review of the change leave for it: every capacitance on in returned to vdd (the cascode gate's filter capacitor and the wiring of in over a vdd shield), which the reviewer's ngspice decks of the change (.ac with no injection capacitor) put at a csa_out supply gain of 0.85 to 0.94 at 5 pF; an integrator whose output stage does not follow vdd above its crossover; references that follow vdd by the same ratio as csa_out without a current that sets a level through a resistor; and a last stage that turns the vdd-referenced pulse into one on vbl.
