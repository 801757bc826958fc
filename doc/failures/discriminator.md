# Discriminator failures

## Slow recovery of the pair drain

In the first cut the output of the mirror-loaded pair fell to about 0.2 V at rest, which took the cascode out of saturation and pulled the drain of the wide input device down with it. A hit then had to recharge that drain (about 100 fF) before the output moved, and a 5.9 mV overdrive took 0.30 us. A clamp device from vdd, with its gate on the cascode bias, now holds the output just above the cascode source at rest and is off near balance. The tail was also raised to 2 uA, and the 5.9 mV delay is 0.15 to 0.17 us at every corner.

## Pair in triode at ff_hot

With a two-device cascode bias diode the pair drain sat only 40 mV above the tail node at ff_hot. The first stage lost its gain there, and the trip point of the starved inverter appeared at the input as a -2.1 mV offset. The bias diode now has four devices, which gives 0.17 V across the pair at ff_hot, and the systematic offset is within 0.2 mV at every corner.
