# Peak detector failures

## Mirror-loaded OTA starved above 1 V of input

The first peak_core and hold_buffer used an nmos pair with a pmos mirror load. The kit's pfet_01v8 needs 0.9 to 1.2 V of gate drive at 0.25 uA, so the pair drains sat near 0.6 V at ss_cold and the pair went into triode for inputs above about 1 V. Both OTAs are now folded cascodes with self-biased pmos sources and cascodes, which keep the pair drains within 0.25 V of vdd.

## Gate compensation held the charging device on past the peak

A series resistor and capacitor at the charging gate gave 45 deg at both loop points, but the capacitor stored the gate drive of the rising edge. The gate then needed about 0.3 us to return after the input turned, and the hold overshot by 10 to 30 mV. The zero was moved to 50k in series with the hold capacitor, with only 50 fF left at the gate, and the held error at tt fell to 3 mV or less.

## Bleed leaked with the switch off

A minimum nmos switch under the bleed stack still passed about 150 pA at tt, which is 1.7 mV of droop in 20 us. Switching the bleed gate instead kicked the middle of the stack 0.25 V below ground, where the top device conducted 40 pA. The gate is now switched and the stack middle is clamped to vss while the bleed is off. Droop with the bleed off then fell below 0.03 mV at ff_hot.

## Long-channel bins fail the ss model check

nfet_01v8 at w=0.42 l=20 and pfet_01v8 at w=1 l=20 give a negative Pclm at the ss corner. With the model check off, ngspice ran on and reported a singular matrix at ss_cold. Lengths of 15 um or less are used instead.

## Gate capacitance traded one loop point against the other

The peak_core loop runs through the OTA output resistance at the charging gate, so the bleed point crossed over above the gate pole while the 3 uA point crossed over above the hold zero. The gate capacitor moved both crossovers together, and no value gave 45 deg at both points at every corner. The gate was then loaded by an 8 nA pair that pulls it toward the gate voltage of a replica pmos carrying a copy of the bleed current. The pair sets the gate resistance near 15 MOhm at the bleed point, so that loop becomes a single integrator, and saturates once the charging current is large, so the 3 uA loop is unchanged. Because the replica sets the zero-error gate level, the static error stays below 0.7 mV at every corner with no width trim.

## Mirror trim held only at the typical corner

Both OTAs used a 5 to 10% narrow mirror output to cancel the drain voltage difference between the mirror diode and the output node. The gate voltage moves by 0.7 V across the corners, so the offset reached -5 to +6 mV at ss_cold and ff_hot. Both mirrors are now wide-swing cascodes of equal width. In hold_buffer a remaining ff_hot offset of about +4.5 mV came from the pull-down boost, whose level-shift current (up to 20 nA) left the push gate only when the pmos threshold allowed it. The class-AB output described below replaced the boost.

## Large pmos cascodes added a pole near the 3 uA crossover

The w=8 l=1 pmos cascodes of the peak_core OTA put about 60 fF on each fold node, which cost about 5 deg at the 3 uA point. They are now w=4 l=0.5 with the same W/L, as is the bias diode that they copy.

## Gate capacitance sets the peak overshoot

A larger gate capacitor lowers the 3 uA crossover and helps its margin, but slows the gate's return to off after the peak. At tt the held error of a 32 mV hit rose from 5 to 9 mV as the capacitor went from 50 to 84 fF. The 60 fF used then was a compromise between the ff_hot margin and the overshoot.

## Widening the bleed stack gave little current

Widening the three l=15 bleed devices from 0.42 to 0.7 um raised the bleed by only about a tenth, because the narrow bin carries more current for its width. The stack and its replica are now two l=15 units. The droop bench (`signoff sim signoff/nespeak.toml droop --corner ff_hot`) then gave -7.4 mV in 20 us with the bleed on and -0.37 mV with it off.

## Class-A pull-down held the pin high after a reset

hold_buffer pulled its output down with a 1 uA class-A sink and a boost that turned on only when the push gate rose a pmos threshold above its idle level, which the 1.62 V supply does not allow at ss_cold. The buffer slew bench (`signoff sim signoff/nespeak.toml buffer_slew --corner tt,ss_cold,ff_hot` on the landed buffer) gave a falling slew of 0.16 V/us at ss_cold, so a 0.8 fC hit read 15 mV low after the reset of a 16 fC hit. The pull-down gate now follows the push gate through 2 pF, and a 0.9 MOhm resistor returns it to a replica diode between edges, which sets the quiescent current. The same command on that buffer gave 1.94 V/us falling and 2.09 V/us rising at ss_cold, with 5.0 uA of supply current.

## Pin lag held 16 fC short at ss_cold

At ss_cold a 16 fC hit read 6 to 8 mV low. hold_int reached the shaper peak within 2 mV, but the pin lagged it (1.145 V against 1.268 V 1 us after the hit), because one w=4 push device with its gate near 0.3 V sourced about 8 uA, and the 20k isolation resistor with the 10 pF load added 0.2 us. Three push units and a 13k isolation resistor brought the buffer's part of the error below 1 mV at every corner (development run of the peak bench with hold_int saved, tt, ss_cold and ff_hot).

## The folded sources set most of the ota offset

100-sample DC runs of a development offset deck (bleed on, input at 0.9 V, tt) gave 4.66 mV sigma for the landed peak_core ota. Sources of w=2 l=8 in place of w=1 l=4 gave 3.07 mV, while two pair units alone gave 4.55 mV, so the sources set most of it. Both otas were given the w=2 l=8 unit, two a side.

## Larger ota devices cost phase at the 3 uA point

Doubling the pair and lengthening the sources in peak_core lowered the 3 uA margin from 50 to 20 deg or less at tt, because the loop crosses over near 6 MHz and the larger devices add poles near 20 to 30 MHz. More gate capacitance moved the crossover down but took the zero's lift with it, and a larger zero resistor made the hold capacitor lag the input by its time constant (100k held 16 fC 23 mV short at ss_cold). A 390 fF capacitor across the 50k degeneration resistor now gives the charging stage a lead above 9 MHz, which only acts at large charging currents. The stability bench (`signoff sim signoff/nespeak.toml stability --corner tt,ss_cold,ff_hot`) gave 69, 67 and 62 deg at 3 uA at tt, ss_cold and ff_hot with it, and 87 deg or more at the bleed.

## A wider bias top starved the folds

The w=2 l=8 bias top needs more gate drive than the w=1 l=4 one, which lowered ib and made the l=15 pmos bias copy carry 0.15 uA in place of 0.1 uA. The tail then took 0.55 to 0.63 uA from 0.5 uA sources (development operating point, tt, ss_cold and ff_hot). When the shaper undershot after a 16 fC hit at ff_hot, the hold side of the pair took the whole tail, its fold node fell to the tail, and the pair's gate charge drew up to 45 nA from hold_int, which fell 29 mV in 2 us. The bias copies became w=0.5 (about 0.12 uA), with two source units a side (1 uA) against a 0.75 uA tail.

## The gate load sets the small-hit overshoot

The charging gate idles at the level of the 0.5 nA bleed, so a small hit left hold_int 17 to 45 mV behind the input while the gate swung down, and the gate then returned too slowly after the peak. Small hits read 5 to 8 mV high at tt and ff_hot and 16 fC read 2 mV low (development peak runs). Raising the gate load from 12 to 40 nA pulls the gate back to the bleed level after the peak, and the same runs then spread the five charges over 1.5 mV at tt and 4.5 mV at ss_cold. More load holds large hits short, as the gate is pulled off before the charging current has fallen (about 100 nA held 16 fC 20 mV short at tt).

## held_peak at ff_hot over its limit after the netlist changed

The CI run of commit 09a96fd gave held_peak from -0.19 to +20.54 mV at ff_hot (mean and 3 sigma of 20 samples), where the run of commit 9ea6b37 had given +0.5 to +18.8 mV. The nominal errors had not moved (2 fC at ff_hot read 9.40 mV high before and 9.48 mV after, `signoff sim signoff/nespeak.toml peak --corner ff_hot --samples 0` on commits 61a0dc4 and 09a96fd), and the 20 samples of commit 61a0dc4 already gave +20.52 mV. The blocks had gained devices and renamed others since 9ea6b37, which gives every sample other mismatch draws, and 20 samples estimate the sigma only to about 16%. The row had no margin at ff_hot to absorb that. Per charge, the 2 fC hit at ff_hot read 10.2 mV high on average with a sigma of 3.5 mV.

The buffer's offset was 0.2 mV or less at every corner (a DC sweep of hold_buffer alone), so the systematic error is the peak loop's overshoot. Three changes were run at every corner on 20 samples (`signoff sim signoff/nespeak.toml peak stability --corner tt,ss_cold,ff_hot` on copies of 09a96fd). A sense device 1 um wider than its 12 um twin moved the pin 3.2, 2.7 and 3.6 mV down at tt, ss_cold and ff_hot, but samples whose small hits now read low became the worst, and the rows spread to -13.4..+18.8, -18.9..+13.6 and -8.7..+19.9 mV. The buffer's pair at l=2 gave -4.5..+18.8, -14.3..+18.2 and +0.4..+20.0 mV, and at w=24 l=1 -4.3..+18.6, -13.8..+18.1 and +0.6..+19.8 mV, with stability_peak down from 56.2 to 53.7 deg at ff_hot. The pair became w=24 with the sense device at w=25, which gave -9.1..+19.1, -16.6..+16.0 and -2.4..+18.8 mV, 0.9 mV inside the limit at tt.

## held_peak at ff_hot moved with the draws of the shaper's devices

The supply attempt 3 (attempt record "Supply rejection") took held_peak at ff_hot from 19.06 to 22.40 mV, with the sigma of the 16 fC error up at every corner. On the two-unit front end the netlists of commit ad1259c already gave 22.23 mV at ff_hot, and the same netlists with one disconnected resistor added to the shaper (xdummy1 vss vss vss, w=0.35 l=100) gave 15.03 mV, with the 16 fC sigma down from 4.40 to 2.56 mV (`signoff sim signoff/nespeak.toml peak --corner ff_hot` on a scratch clone). The resistor carries no current and loads no node, so the figure moved only because every device after it in the netlist, peak_core and hold_buffer among them, took other mismatch draws. The same draws are taken at every corner, which is why the spread grew at all three corners at once. In the 20 samples of the supply-following front end, the error read 1.4 us after the threshold crossing was within 0.1 mV of the one read 5.4 us after the hit, for every charge and sample, so the read timing played no part and the error is the peak detector's own. As the earlier note on this row found, 20 samples estimate the sigma to about 16%, and the row has no margin at ff_hot to absorb that. With 100 samples (`signoff sim signoff/nespeak.toml peak --corner ff_hot --samples 100`) commit ad1259c gave 19.79 mV (sigma 4.56 mV) and the supply-following front end of attempt 4 21.66 mV (sigma 4.75 mV). Without mismatch (`--samples 0`) the 16 fC error at ff_hot was 6.10 mV on commit ad1259c and 6.47 mV on attempt 4, so the supply-following shaper moved the mean by about 0.4 mV through the pulse shape, and the rest of the difference was in the draws. The fix belongs to the offset and overshoot of peak_core and hold_buffer, and was not made in the supply attempts.

## held_peak at ff_hot over its limit on 200 samples

`make mismatch` on commit 8c57b5c (the netlists of commit 85461cd) gave held_peak_200 at 20.39 mV (mean 7.61 mV, sigma 4.26 mV), where the first 20 of the same samples had given 18.83 mV. Both the error without mismatch and its spread were too large.

Without mismatch the held value sat 5.0 to 7.6 mV above the shaper peak at ff_hot, against 1.4 to 3.4 mV with peak_core from its schematic (`signoff sim signoff/nespeak.toml peak --corner ff_hot --samples 0`, with and without `--schematic`). The extraction had put about 55 fF of wiring on the charging gate beside the 90 fF of xc_gate, so the gate rose late after the peak and the capacitor overshot. A copy of the extracted netlist with the capacitances that touch the gate removed gave -1.2 to 2.5 mV.

The spread came from both otas. In copies of the extracted run each transistor's gate was moved by 5 mV in turn, and the changes, scaled by the kit's threshold mismatch for each device's area, predicted 3.5 to 4.8 mV of sigma per charge at ff_hot, where the 200 samples gave 3.2 to 5.0 mV. peak_core's mirror set 1.6 to 3.4 mV of it, because at 0.66 uA a side its gm was 1.5 times the pair's, its pair 1.0 to 1.7 mV and its sources 0.8 to 1.5 mV. hold_buffer's mirror set 1.5 to 1.8 mV, its sources 1.1 to 1.2 mV and its pair 1.0 mV.

On the landed currents, longer mirror units cost more phase than the loop had: w=2 l=4 gave 44.7 deg and w=1 l=15 25.0 deg at 3 uA at ff_hot, against 53.7 deg (stability bench on copies). Doubling the ota current with w=4 source devices in place of two w=2 units gave 1.7 uA a side instead of 2 uA at ff_hot, because a wider device does not copy the w=2 bias top. After a 16 fC hit the hold side of the pair then took the whole 1.5 uA tail, fold_hold fell to 0.7 V and hold_int dropped 4.5 mV before the read. In hold_buffer a 48 um pair cut stability_peak by 4.5 to 6.4 deg, because at the peak loop's crossover the buffer no longer bootstraps the pair's gate, and mirror stacks whose pole sat just under the buffer's crossover left it 25 to 35 deg.

peak_core's tail is now twelve units of the bias sink (about 1.4 uA) against four source units a side (2 uA), which doubles the pair's gm while the mirror current grows by half. The mirror units are l=3, xc_gate is sized with the extracted wiring counted (150 fF), the gate load is 0.1 uA, its mirror w=0.84 l=4, and the zero resistor 32 kOhm. hold_buffer's sources and tail reference are stacks of three w=11.25 l=15 units, its tail follows one whole source unit, its mirror is made of l=30 stacks with its pole well under the crossover, and its pair is 28 and 29.1 um. On commit 6c92bb7 the error without mismatch was -0.75 to 1.38 mV at tt, -3.73 to -0.79 mV at ss_cold and 0.63 to 3.21 mV at ff_hot, 20 samples gave a sigma of 2.5 to 2.9 mV per charge, and `make mismatch` gave held_peak_200 at 13.10 mV (mean 2.41 mV, sigma 3.56 mV). The same 200 samples run at the other two corners (`signoff sim benches/mismatch.toml peak --corner tt,ss_cold --samples 200`) gave -10.31 to 11.29 mV at tt and -13.83 to 7.66 mV at ss_cold. With the peak bench at a 20 ns largest step (commit 12a2b1f), `make mismatch` gave 13.13 mV.
