# Baseline holder failures

## Bias mirror ratio set by width alone

The 0.1 uA branches were first mirrored from the ib diode by a w=1 device against a w=5 diode. In weak inversion the narrow-width threshold shift made the ratio 2.3 instead of 5, so the tails ran at 114 nA and the clip current was twice its design value. The ratio is now made of repeated w=2 unit instances.

## Splitter units out of saturation at ss_cold

The splitter gate was first taken from a diode stacked on the tail reference. Its level was two gate-source voltages, which put the pair drains 0.3 V above the sources at tt and left the splitter units with about 10 mV across them at ss_cold, where the output mirrors need 1 V. The transconductance fell to 13 nS and the offset to -53 mV. The gate now comes from one long, strongly inverted diode to vss, which tracks the threshold of the units and keeps the pair drains about 0.15 V above the sources at every corner.

## Fast mode short of the tail current

With the unit gates left at the splitter bias in fast mode, a large positive input lifted the pair sources to the pair drains and the sink current fell to 54 nA at tt. The unit gates are now pulled to vdd while fast is high, which keeps the pair saturated and gives 85 to 105 nA at every corner.

## Offset that follows corr

The first output stage had a gain of about 50, so the input offset moved by 20 mV per volt of corr (-16 mV at 1.4 V). The output mirrors are now stacks of two devices, which halves the slope (+2.4 mV at 0.4 V, -2.9 mV at 0.9 V, -8.1 mV at 1.4 V). Cascoded outputs are the remaining fix.
