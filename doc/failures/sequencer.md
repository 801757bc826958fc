# Sequencer failures

## Pile-up under one discriminator pulse

The sequencer set pileup only on a rising edge of the synchronised disc in wait or ready. Two 8 fC hits 2 us apart keep the shaper above the threshold from the first hit until after the second, so disc rose once, pileup stayed low and the second hit was lost without a flag.

pileup now also rises when the synchronised disc has been high on 43 consecutive clock edges while the sequencer is in wait or ready. A pulse sampled on N edges lasts between N - 1 and N + 1 periods, so the count flags every disc pulse of 4.3 us or more and none of 4.2 us or less. The count was chosen from the disc pulse widths of the whole channel below, measured at vdd/2 with a development deck (16 fC alone, 8 fC alone, two 8 fC hits 2 us apart, 4 fC alone) run by `signoff sim` at tt, ss_cold and ff_hot with the detector at 4.5, 5 and 5.5 pF, on the analog blocks of commit 757b4bb with peak_core as its schematic. The deck is not part of the repository.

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

The longest lone pulse is 4.00 us (16 fC at ss_cold, 4.5 pF) and the shortest double at tt is 4.56 us, so the count of 43 leaves 0.2 us above the first and 0.26 us below the second. The double at ff_hot (3.98 to 4.04 us) is shorter than the lone 16 fC pulse at ss_cold, so no single count flags it without also flagging that lone hit, and the pileup bench's double-hit rows stay open at ff_hot. The count cannot catch a second hit whose pulse, merged with the first, ends less than 4.2 us after the first rise, nor a second hit after a gap in disc shorter than one clock period. A lone hit above 16 fC whose pulse lasts 4.3 us or more reads as pile-up. The margins were not checked under mismatch.

The flag comes on the 43rd edge and ready on the 13th, so a pile-up of this kind shows on pileup 3.0 us after ready. The first run of the double hit used the channel bench's microcontroller, which raises ack 1.5 us after ready, and the sequencer left ready before the count ended, so pileup never rose at tt. The pileup bench raises ack 4 us after ready. In its first cut the double came 6 us after the lone hit, and the microcontroller's delayed copy of the first ready was still high when the second ready rose, so ack answered it at once. The double now comes 10 us after the lone hit.

The pileup bench (`signoff sim signoff/nespeak.toml pileup --corner tt,ss_cold,ff_hot` on commit 418e648, peak_core as its schematic) gave these figures.

| Corner | disc, 16 fC alone | disc, two 8 fC | Flags on the lone hit | Flags on the double before ready falls | Flag cleared at re-arm |
|---|---|---|---|---|---|
| tt | 3.021 us | 4.609 us | 0 | 1 | 1 |
| ss_cold | 3.972 us | 5.333 us | 0 | 1 | 1 |
| ff_hot | 2.227 us | 4.038 us | 0 | 0 | 0 |
