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

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| in | input | analog | detector anode, charge of a hit flows in |
| hold | output | analog | held peak, drives 10 pF (pad, trace and the microcontroller's sampling capacitor) |
| vbl | input | analog | baseline reference, 0.65 V |
| vth | input | analog | discriminator threshold, vbl + 20 mV (0.5 fC) |
| ibias | input | analog | 1 uA bias current into the chip |
| ready | output | digital | held value valid, four-phase handshake with ack |
| pileup | output | digital | a second hit arrived before re-arm |
| ack | input | digital | microcontroller has read hold |
| clk | input | digital | 10 MHz clock |
| rst_n | input | digital | active-low reset, held low for 1 ms after power-up |
| vdd, vss | supply | analog | 1.62 to 1.98 V |
| dvdd, dvss | supply | digital | same voltage as vdd |

## Results

RESULTS_PLACEHOLDER

## Layout

peak_core (the peak-tracking OTA, the charging device, the hold capacitor, the switched bleed and the reset switch) is drawn by `layout/peak_core.py`, a klayout.db script that takes sizes and nets from `spice/peak_core.spice` and writes `build/layout/peak_core.gds`. The nmos row lies below a wiring channel and the pmos row above it. The OTA's input pair, its folded sources and its mirror are placed as ABBA with a dummy at each end, and its cascodes as ABBA. The bleed stack and its replica are interdigitated. The reset switch and the bleed stack with its replica sit inside a p-tap ring above the hold capacitor, and the charging device inside an n-tap ring. The other blocks are simulated from their schematics with estimated wire loads.

![peak_core layout](doc/peak_core.png)

`make doc/peak_core.png` draws the picture from the GDS with KLayout.

## Use

The whole channel at the typical corner, with its figures printed:

    make typical

The tests, then every sign-off configuration in `signoff/` on a build made from source:

    make check

Each block's shortest bench at the crossings of supply, temperature and passives, outside CI (`doc/crossings.rst` has the last run):

    make crossings

`make check` needs `signoff`, the project's sign-off command, which is installed on the design machines and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The build also needs Yosys with read_slang, Icarus Verilog (the channel benches run the sequencer's gate netlist in ngspice's d_cosim), ngspice with XSPICE, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and the klayout module (`requirements.txt`).

The results below were made with signoff 1.6c, ngspice 45, Yosys 0.69 with read_slang, Icarus Verilog 13.0, Magic 8.3.629 and Netgen 1.5.321 (which signoff runs for DRC, LVS and extraction), KLayout 0.30.12 (Python module) and the sky130A PDK of open_pdks 1.0.493.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `peak.spice` and `channel.spice` above them, and the gm-C shaper that was tried |
| `rtl/` | the sequencer, its Yosys script, the writer of its SPICE netlist and its d_cosim wrapper |
| `layout/` | the peak_core layout script and the picture writer |
| `benches/` | the ngspice decks, the stability script and the crossing corners |
| `measure/` | the figures that the benches compute outside ngspice, in Python |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the netlist writer and the stability script, and the planted faults |
| `doc/` | the design review, design failures, attempts at rows still open, the crossings, kit hazards and the layout picture |
