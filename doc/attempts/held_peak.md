# held_peak attempts

Each attempt ran the peak bench with 20 mismatch samples at every corner of the row, on the schematic, with the front end of commit 1061eb8:

    signoff sim signoff/nespeak.toml peak --corner tt,ss_cold,ff_hot --samples 20 -j 2 --out OUT

The figure is the signed error farthest from zero of the five charges (16, 0.8, 8, 2 and 4 fC). The tables give its mean and the mean less and plus 3 sigma, and the per-charge bound farthest from zero. The limit is -20 to 20 mV.

## Attempt 1, class-AB buffer (commit dd64c9e)

hold_buffer got three push units, a pull-down driven from the push gate through 2 pF with a replica-set quiescent current, a 10k isolation resistor and w=2 l=8 folded sources. peak_core kept its landed ota, with a bleed of two l=15 units and a 12 nA gate load.

| Corner | Mean (mV) | Mean - 3 sigma | Mean + 3 sigma | Worst per-charge bound |
|---|---|---|---|---|
| tt | +3.75 | -18.79 | +26.28 | 0.8 fC, +23.2 |
| ss_cold | -0.61 | -27.16 | +25.94 | 2 fC, +20.8 |
| ff_hot | +6.36 | -14.23 | +26.96 | 0.8 fC, +25.7 |

Missed at every corner. The buffer's own error fell below 1 mV, but each charge spread with a sigma of 5.5 to 6.7 mV, set by the peak_core ota (4.7 mV sigma in a 100-sample DC run) and the buffer ota (3.0 mV).

## Attempt 2, peak_core sized for offset (working copy, not committed)

peak_core got two pair units a side, w=2 l=8 sources, a 580 fF capacitor across the degeneration resistor, a 40k zero resistor, a 110 fF gate capacitor and a 36 nA gate load. The bias copies were left at w=0.75, which was later found to run the tail at 0.55 to 0.63 uA against 0.5 uA sources in both otas.

| Corner | Mean (mV) | Mean - 3 sigma | Mean + 3 sigma | Worst per-charge bound |
|---|---|---|---|---|
| tt | +3.07 | -12.51 | +18.66 | 0.8 fC, +14.7 |
| ss_cold | +1.50 | -11.79 | +14.78 | 2 fC, +12.2 |
| ff_hot | +4.42 | -16.80 | +25.64 | 0.8 fC, +15.9 |

Met at tt and ss_cold, missed at ff_hot. The per-charge sigma fell to 2.9 to 4.3 mV, but at ff_hot 2 fC read 7 mV high on average and 16 fC 2.6 mV low, and the figure took whichever was farther from zero in each sample.

## Attempt 3, folds rebalanced (commit 7efa515)

Both otas got two source units a side (1 uA) against a 0.75 uA tail and w=0.5 bias copies. peak_core has a 90 fF gate capacitor, a 390 fF lead capacitor and a 40 nA gate load, and hold_buffer a 12 um2 pair, l=4 mirror units and a 13k isolation resistor.

| Corner | Mean (mV) | Mean - 3 sigma | Mean + 3 sigma | Worst per-charge bound |
|---|---|---|---|---|
| tt | +3.14 | -8.33 | +14.62 | 0.8 fC, +14.2 |
| ss_cold | -1.46 | -16.31 | +13.38 | 16 fC, -11.1 |
| ff_hot | +4.67 | -7.68 | +17.01 | 0.8 fC, +16.5 |

Met at every corner on the schematic. The margin at ff_hot is 3 mV, which the extracted peak_core must keep.
