# Baseline holder failures

## Bias mirror ratio set by width alone

The 0.1 uA branches were first mirrored from the ib diode by a w=1 device against a w=5 diode. In weak inversion the narrow-width threshold shift made the ratio 2.3 instead of 5, so the tails ran at 114 nA and the clip current was twice its design value. The ratio is now made of repeated w=2 unit instances.

## Splitter units out of saturation at ss_cold

The splitter gate was first taken from a diode stacked on the tail reference. Its level was two gate-source voltages, which put the pair drains 0.3 V above the sources at tt and left the splitter units with about 10 mV across them at ss_cold, where the output mirrors need 1 V. The transconductance fell to 13 nS and the offset to -53 mV. The gate now comes from one long, strongly inverted diode to vss, which tracks the threshold of the units and keeps the pair drains about 0.15 V above the sources at every corner.

## Fast mode short of the tail current

With the unit gates left at the splitter bias in fast mode, a large positive input lifted the pair sources to the pair drains and the sink current fell to 54 nA at tt. The unit gates are now pulled to vdd while fast is high, which keeps the pair saturated and gives 85 to 105 nA at every corner.

## Offset that follows corr

The first output stage had a gain of about 50, so the input offset moved by 20 mV per volt of corr (-16 mV at 1.4 V). The output mirrors are now stacks of two devices, which halves the slope (+2.4 mV at 0.4 V, -2.9 mV at 0.9 V, -8.1 mV at 1.4 V). Cascoded outputs are the remaining fix.

## Offset above the trigger budget

The noise-trigger margin was 3.2, 0.35 and 1.7 mV at tt, ss_cold and ff_hot (mean less three sigma of 20 samples, `signoff sim signoff/nespeak.toml trigger --corner tt,ss_cold,ff_hot --samples 20`), against a target of 3 mV. The trigger bench, which then printed the two parts of the threshold, put the baseline holder's offset at 1.97, 2.31 and 1.80 mV sigma and the discriminator's at 1.02, 1.00 and 1.05 mV, so the holder took most of the budget. Its output current is one tenth of the pair current, so a 1 % mismatch of the 10 nA output mirrors, or of the split between a unit and its dump devices, moved the input by about 2 mV. An input offset run of the holder alone at tt (20 samples, a development deck with corr held at 0.72 V) gave 2.46 mV sigma as drawn, 1.98 mV with the output mirrors four times wider, 1.89 mV with the pair and splitter four times wider, and 1.43 mV with the output mirrors and the splitter four times wider and the pair as drawn. The last was kept, since the pair loads the shaper output. The trigger bench then gave 1.23, 1.45 and 1.14 mV sigma for the holder and a margin of 6.8, 3.9 and 4.9 mV, with three sigma of the combined threshold offset at 5.2, 5.9 and 5.0 mV. The mean offset of the holder moved from about -1 mV to about -3 mV at tt, which raises the effective threshold. The loop's phase margin fell from 87.5 to 80.6 deg at tt (stability bench), its transconductance stayed at 45 to 50 nS and its current at 0.2 V from the reference at 7.2 to 8.1 nA over the three corners (development deck).
