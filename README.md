# nespeak

nespeak is a charge-sensitive particle-hit channel on SKY130 for a low-power microcontroller. It takes the charge of a hit on a 5 pF silicon PIN diode with 1 nA of leakage, shapes it into a 1 us semi-Gaussian pulse, holds the pulse's peak without a hold command, and raises ready so that the microcontroller samples the held voltage with its own ADC. It carries the PDFE front end (Wouters et al., "PDFE: A Particle Detector Front-End ASIC") from 5 V and 0.7 um CMOS to the kit's 1.8 V devices.

```
 detector           in  +-----+ csa_out +--------+ sh_out  +-----------+ hold_int +-------------+
 5 pF, 1 nA  ---------->| csa |-------->| shaper |----+--->| peak_core |--------->| hold_buffer |---> hold
 anode on in            +-----+         +--------+    |    +-----------+          +-------------+
                                            ^ corr    |       ^ bleed_en ^ hold_reset
                                            |         |       |          |
                              vbl --->+----------+    |    +-----------------+<--- clk, rst_n, ack
                     rst_n -> fast -->| baseline |<---+    |    sequencer    |---> ready, pileup
                                      +----------+    |    +-----------------+
                                                      |             ^ disc
                                              vth --->+----->+---------------+
                                                             | discriminator |
                                                             +---------------+
      ibias ---> bias ---> one bias current for each block
```

## Results

RESULTS

## Use

The whole channel at the typical corner, with its figures printed:

    make typical

The tests, then every sign-off configuration in `signoff/` on a build made from source:

    make check

`make check` needs `signoff`, the project's sign-off command, which is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The build also needs Yosys with read_slang, ngspice, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`requirements.txt`).

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `peak.spice` and `channel.spice` above them |
| `rtl/` | the sequencer, its Yosys script and the writer of its SPICE netlist |
| `benches/` | the ngspice decks and the stability script |
| `measure/` | the figures that the benches compute outside ngspice, in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | the design review, notes on design failures and the records of attempts |
