# Gain against detector capacitance

The row gain_detector asks that the gain with the detector at 2 pF and at 10 pF stay within 3% of the gain at 5 pF, at tt, ss_cold and ff_hot. On the channel of this commit it is missed: +8.38 and -11.78% at tt, +4.98 and -8.01% at ss_cold, +11.90 and -15.27% at ff_hot (`signoff sim signoff/nespeak.toml gain_detector --corner C`). The cause is the 1.34 pF of the eight pole-zero units on the csa's output node: the closed loop takes 352, 555 and 799 ns to reach 90% of its step at 2, 5 and 10 pF (tt), and the shaper reads a share of that rise as ballistic deficit.

## Attempt 1: a follower ahead of the pole-zero network, not landed

### Design

Run in a working copy of this commit, not committed to it.

- The csa exports its reset mirror gate as a port, and the shaper's eight pole-zero output units sit on it. The shaper's own copy of the reset (its sense pmos, resistor and ten diode units) goes, and with it the 40 um sense gate on the csa's output.
- The shaper gains an input buffer: a low-threshold pmos follower (sky130_fd_pr__pfet_01v8_lvt, w=20 l=1 nf=2) in its own n-well with its body on its source, fed 2 uA from a pmos mirror of the shaper's bias. The pole-zero capacitors hang from the follower's source. An nmos follower, in a p-well over deep n-well with its body on its source, was tried first: it ran at tt (its figures are not in the table) but starved at ss_cold, where csa_out rests at 0.67 V, and the gain there fell to 23.2 mV/fC. A standard-threshold pmos follower would need about 1.1 V over csa_out at tt (the shaper's bias diode alone sits 1.09 V below vdd) and has no room. The low-threshold pmos sits 0.44, 0.66 and 0.25 V over csa_out at tt, ss_cold and ff_hot and leaves its source 0.29 to 0.35 V, against a saturation voltage of 0.09 to 0.12 V (.op in the gain_detector deck).
- In a second step the mirror's gate was filtered through 2 MOhm and about 3.5 pF to vdd, and a second passive pole (150 kOhm, 0.67 pF) was put ahead of the gain stage. A follower of w=40 l=2 nf=4 was tried after that and left the ratio of the follower's output step to the csa's within 0.4% of that of w=20 l=1 at every corner (scratch deck on the gain_detector run), so it was not kept.
- The gain return divider was lengthened by 14% (l=2057 and 2962) to bring the gain back towards 40 mV/fC.

### Figures

Each from `signoff sim signoff/nespeak.toml BENCH --corner C` on the schematic, with the follower of w=20 l=1. The gain and enc benches were not run at tt on the follower alone.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_detector, follower alone (%) | -0.61, +0.16 | -0.40, +0.16 | -1.22, +0.34 |
| csa_out time to 90%, 2, 5, 10, 20 pF (ns) | 35, 71, 137, 258 | 30, 57, 108, 202 | 39, 82, 158, 297 |
| gain, follower alone (mV/fC) | 40.81 (4 fC at 5 pF, gain_detector) | 35.19 to 35.49 (1, 4, 16 fC, gain) | 47.81 to 47.90 (1, 4, 16 fC, gain) |
| enc, follower alone, source gate unfiltered (e-) | not run | 312.0 | 411.5 |
| enc, source gate filtered, a second 150 kOhm and 0.67 pF pole ahead of the gain stage (e-) | 326.8 | 300.1 | 380.0 |
| gain at 1, 4, 16 fC, the same (mV/fC) | 35.08 to 35.24 | 30.14 to 30.36 | 41.24 to 41.40 |
| gain_detector, the same (%) | -0.48, +0.13 | -0.33, +0.15 | -0.97, +0.29 |

The follower meets gain_detector with margin at the three corners, but it leaves two locked budgets.

- Gain spread. With the ballistic deficit gone the gain follows the feedback capacitor's absolute value: the MIM unit of Cf is 167.4, 190.6 and 145.9 fF at tt, ss_cold and ff_hot, a ratio of 1.306 between the two corners alone. The whole gain spread came to 47.90 / 35.19 = 1.361 with the follower alone and 41.40 / 30.14 = 1.374 with the second pole, against 46 / 34 = 1.353, so no single trim centres it. The slow csa of this commit hid that spread: the README gives 43.58 and 35.12 mV/fC at ff_hot and ss_cold (1.241), from the CI run of commit 9f56f28 on the extracted core, most likely because its ballistic deficit is largest at ff_hot, where it is slowest.
- ENC at ff_hot. The csa no longer filters its own series noise. Per-device .noise at ff_hot (the noise bench's deck with the follower alone, integrated at sh_out) put the input device at 2.00 mV rms against 1.72 mV on this commit while the gain rose by 10%, and added the shaper's bias mirror, its diode and the follower's source, about 11% of the noise power, which the filtered source gate removes. The second pole brought ff_hot to 380.0 e-, still over 375.

The figure the next attempt needs is a gain that does not follow the absolute value of one capacitor by more than the window allows, with the ENC at ff_hot back under 375 e-. Neither was reached in this attempt, so gain_detector stays in the pending list.
