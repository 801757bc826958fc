Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the locked limits. They worked each case by hand from the kit's model files and ran no simulation. A second reading of the plan and the specification, also without simulation, added the cases C1 to C3. Each finding below carries its failing case, its severity, the fix that the design took, and the row, bench or test that covers it. A pending key means that the covering part is not built yet, and the key stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 16 fC hit at tt needs the shaper's output integrator to move 0.64 V at up to 1.5 V/us. A 2 uA integrator into 9.3 pF slews at 0.22 V/us and saturates near 0.3 V.
     - blocks the design
     - Transconductors that see the full swing are degenerated with res_high_po and sized to slew 1.5 V/us, within a 10 uA shaper budget.
     - rows ``gain`` (the gain bench sends 1, 4 and 16 fC) and ``function``
   * - R2
     - The peak_core loop gain follows the charging PMOS current, from 15 nS at the bleed current to 115 uS at 3 uA. A loop given 45 deg at idle has about 1 deg while tracking at ss_cold.
     - misses a row
     - The loop is compensated at the 3 uA point, and its margin is judged at both points.
     - row ``stability_peak`` (stability bench, bleed alone and a 3 uA sink), row ``held_peak``
   * - R3
     - A 4 uA class-A buffer slews 0.4 V/us into 10 pF, so at ss_cold the hold pin is 0.14 V short of a 16 fC peak when ready rises.
     - costs margin
     - hold_buffer is class AB, 4 uA quiescent, at least 1.5 V/us into 10 pF. The benches read the pin when ready rises.
     - rows ``function`` and ``held_peak`` (read at the threshold crossing plus 14 cycles)
   * - R4
     - An ngspice current source is noiseless, so the 89 e- shot term of the 1 nA leakage drops out and ENC reads low.
     - costs margin
     - The detector is a diode with 5 pF and a 1 nA saturation current at every temperature, so .noise carries 2qI.
     - rows ``enc`` and ``noise_trigger``; row ``shot_noise`` of the project's own configuration (ENC with leakage exceeds ENC without it by at least the computed shot term, in quadrature)
   * - R5
     - A microcontroller that holds ack high for 3 us sees the next hit's ready for one cycle before the still-high ack clears it.
     - blocks the design
     - A four-phase handshake: ready only with ack low, re-arm only after disc and ack are low for 4 cycles.
     - channel bench (four-phase microcontroller); row ``logic_bench`` (sequencer bench, cases ack_early, ack_late, ack_held, ack_one_cycle and no_ack)
   * - R6
     - rst_n pulsed in ready after a 16 fC hit leaves 640 mV on the hold, and at power-up the hold charges while the baseline settles.
     - blocks the design
     - A reset state with hold_reset closed and the bleed off, left only as after an acknowledge.
     - channel bench starting in reset; rows ``logic_reset`` and ``logic_reset_values`` (hold_reset high in reset), row ``logic_bench`` (cases reset_in_reset to reset_in_clear and hit_in_reset)
   * - R7
     - A 20 nS current-division OTA clips at 1 to 1.7 nA and needs 12 to 16 ms to slew 20 pF from a rail. Degeneration instead gives an offset of 19 to 48 mV at three sigma.
     - misses a row
     - Current division near 50 nS, clipping near 0.2 V, devices near 70 um2, and the division bypassed while rst_n is low.
     - rows ``startup`` (from either rail) and ``noise_trigger``; ``nespeak:spec:baseline_shift``
   * - R8
     - At 20k hits/s a 16 fC hit during another hit's wait is held as the first hit's peak and never counted.
     - silent data error
     - A pileup output, set by a disc edge in wait or ready and cleared on re-arm.
     - row ``logic_bench`` (cases pileup_wait and pileup_ready), ``nespeak:spec:baseline_shift`` (rate run)
   * - R9
     - Cf moves +14.9% at cap high and -12.2% at cap low, so the gain corners sit at 34.6 and 45.1 mV/fC with 2% left for every other term.
     - misses a row
     - Nominal gain centred near 39.4 mV/fC, and every other term held within 1.5%.
     - row ``gain`` at every corner
   * - R10
     - The kit's pfet_01v8 white noise is 1.45 times 2qI/gm2 and the reset divider carries the 1 nA, so 20 uA gives 305 e- at 85 C. The trigger level needs f0 near 500 kHz, not 300 kHz.
     - costs margin
     - Input device near 22 uA, and f0 taken from the .noise spectrum.
     - rows ``enc`` and ``enc_stretch`` at ff_hot; ``noise_trigger`` (f0 computed from the spectrum)
   * - R11
     - 10 MOhm across the bench's 1 uA source gives 1.12 uA, and an ungated sequencer draws 4.5 uA.
     - costs margin
     - 100 MOhm across the bench source, and a kit clock-gate cell so that only the synchronisers run in idle.
     - row ``power``
   * - C1
     - The benches' detector diode ran from in to vss, so 1 nA flowed out of in, while the real detector's anode is on in and its leakage flows in. A reset divider built for the bench's direction would cut off with the real detector.
     - costs margin
     - Every bench puts the diode's anode on in and its cathode on a detector bias at vdd. The csa reset and the shaper's pole-zero divider are designed for leakage into in.
     - every bench that contains the csa (benches/fixture.inc)
   * - C2
     - At ss_cold a 0.75 fC hit peaks 5.9 mV above the threshold. Three sigma of combined offset (5 mV) leaves 0.9 mV of overdrive, at which the discriminator may never switch, and no row sees it.
     - misses a row
     - A bench sends the 0.75 fC hit with vth raised by 8 mV at every corner, held to 3 us. The trigger bench's 20 samples in the sign-off run of commit 7b10939 put three sigma of the combined threshold offset at 7.0, 8.0 and 6.6 mV at tt, ss_cold and ff_hot, above the plan's 5 mV, so the largest measured value is used.
     - row ``ready_small_offset`` (threshold bench) of the project's own configuration
   * - C3
     - The channel bench sent the small hit first and judged only the large one, so a reset switch too weak to clear the hold, or a charging loop that drives against it, left a residue that no row saw.
     - misses a row
     - The channel bench sends 16 fC first and 0.75 fC just after re-arm. The peak bench sends its charges large before small.
     - row ``held_small_after_large`` of the project's own configuration, row ``held_peak``

Review of the first landed channel
----------------------------------

The landed channel was read as netlists and run from a clean clone. Each finding below was fixed at its cause, or stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A clean-clone run of ``.ci/run`` on 8 cores used 247 CPU-minutes and the channel bench hit the sign-off tool's 30 minute time-out at every corner, because the sequencer as about 1,300 kit-cell transistors forced a 1 ns step through 8 to 25 us.
     - blocks every landing
     - The channel, threshold and recovery benches run the sequencer in d_cosim with kit buffers at its pins (first its gate netlist in Icarus, then its RTL in Verilator, see C7). The power bench keeps the kit cells at tt over a 2.5 us run. The start-up bench carries the front end without sequencers. Tolerances are set bench by bench.
     - ``.ci/run`` on commit 9f56f28 in a fresh clone, with the model, rate, linearity, sequencer, pileup and flow benches added: 500 s of wall time and 54 min 32 s of user time on 8 cores, with the peak bench (20 samples) as the slowest at one corner, about 4.4 minutes
   * - V2
     - held_peak with 20 samples spread to -61.3 and +56.3 mV at ss_cold. The class-A buffer pulled the pin down at 0.14 V/us after a reset, the two OTAs had 6 um2 pairs, and 16 fC read 4 to 17 mV low at ss_cold.
     - misses a row
     - hold_buffer is class AB (a pull-down driven from the push gate through 2 pF). Both OTAs have pairs of two 6 um2 units a side and w=2 l=8 folded sources. The 16 fC shortfall was the pin lagging hold_int, which the class-AB buffer removed. Three attempts are recorded in "held_peak attempts".
     - rows ``held_peak`` (extracted peak_core), ``buffer_slew_rise``, ``buffer_slew_fall`` and ``buffer_idle``
   * - V3
     - noise_trigger had 0.35 mV of margin at ss_cold, and stability_peak 46.6 deg at ff_hot before extraction.
     - costs margin
     - The baseline holder's output mirrors and splitter are four times wider (offset sigma 1.97 to 1.23 mV at tt). The peak loop gained a 390 fF lead across the charging degeneration.
     - row ``noise_trigger`` (7.8, 5.6 and 5.9 mV at tt, ss_cold and ff_hot in the run of commit 9ea6b37), row ``stability_peak`` (56.2 deg at ff_hot on the extracted peak_core in that run, 61.6 deg on the schematic)
   * - V4
     - The shaper is active RC (two Miller op-amps with res_high_po feedback) where the specification names a CR-RC2 gm-C shaper.
     - departs from the specification
     - Three gm-C shapers were built and run in place of it (recorded in "gm-C shaper"). Without a charge integrator ahead of the filter the ENC rose to 424 to 472 e-, and with one the transconductors' linear range at ss_cold forced the charge gain down to 12 mV/fC and the ENC rose to 459 to 562 e-. Transconductors with no pmos diode in the signal path met the ENC (391 to 426 e-), but the bias currents on the filter nodes carried flicker noise to the output, so shot_noise failed at ss_cold and ff_hot, and the peaking time at ss_cold was 1.39 us. The active-RC shaper stays.
     - ``shaper_gm_c`` in ``signoff/pending``
   * - V5
     - Decks equal at DC started with csa_out at 1.042 or 1.096 V at tt, and in the second state every hit undershot by 12 to 23% for 3 to 5 us.
     - misses hits
     - The two states came from the simulator's binning of a ten-finger mirror diode, by finger width under ``ngbehavior=hsa`` and by total width without it. The reset mirror and the pole-zero copy are now single-finger units, and the pole-zero capacitor is eight units equal to Cf, so the copy tracks the reset over the corners.
     - rows ``tail``, ``startup_csa_out``, ``startup_corr`` and ``recovery`` (0.75 and 4 fC after 16 fC, detector at 4.5, 5 and 5.5 pF)
   * - V6
     - Two 8 fC hits 2 us apart at tt kept disc high from the first hit until after the second, so pileup, set only by a disc edge, stayed low and the second hit was neither counted nor flagged (about 7% of hits at 20k hits/s).
     - silent data error
     - A new block, pulse_timer, ramps a 2 pF cap_mim_m3_1 through 2.6 MOhm of res_high_po while disc is high and raises long_pulse when the ramp passes five twelfths of the supply, 3.7 us at tt. A copy of the discriminator's circuit, on its own bias current, makes the comparison. The delay follows the shaper's time constants over the corners, where a fixed count of 43 cycles missed ff_hot (two 8 fC hits kept disc high for 4.04 us, less than a lone 16 fC hit at ss_cold). A rise of the synchronised long_pulse sets pileup in wait and ready. The flag comes up to 3.2 us after ready, so a microcontroller that discards piled-up readings reads pileup no sooner, and a lone hit above 16 fC may read as pile-up.
     - rows ``pileup_single``, ``pileup_double`` and ``pileup_clear`` (pileup bench, whole channel, every corner, and the four crossing corners outside CI); row ``logic_bench`` (cases large and pileup_double)
   * - C4
     - Driven alone at a 0.1 ns step, the kit-cell sequencer released its synchronised reset 0.25 ns after the gated state clock's edge, inside the flops' removal window. At a reltol of 1e-3 the power bench left reset in an illegal state.
     - blocks the design
     - The reset synchroniser's second flop runs on the falling clock edge, so the release reaches the state flops half a period from their clock edge.
     - row ``power_armed``, and the flow's recovery and removal checks (``nespeak:spec:flow_setup``, ``nespeak:spec:flow_hold``)
   * - C5
     - At slow devices with res and cap low (1.62 V, -40 C), a crossing of the specification's ranges, the gain rose 6% from 1 to 16 fC to 48.05 mV/fC, and the channel held 768 mV for 16 fC. The nmos pair of the shaper's gain stage left saturation near the top of a large pulse.
     - misses a row
     - The gain stage's mirror is w=16 l=2, which leaves the pair 0.28 V at rest, its falling-edge sink carries 3 uA, and C1 centres the gain at 39.3 mV/fC at tt.
     - ``make crossings`` ("Crossings"), rows ``gain`` and ``function``
   * - C6
     - The charge amplifier's reset had no res_high_po resistor. Its resistance was the transconductance of the pmos that senses out, where the specification names a res_high_po reset resistor with a MOS current divider and a pole-zero resistor built the same way. A 2 MOhm resistor alone compressed the gain at ss_cold to 34.16 mV/fC at 16 fC.
     - departs from the specification
     - A 2 MOhm res_high_po resistor sits under the sensing pmos, which is four times wider so that out keeps its level, and the shaper's pole-zero copy carries the same resistor and device.
     - rows ``gain``, ``tail``, ``enc``, ``startup`` and ``recovery``
   * - C7
     - In a CI run the sequencer bench hung in one of its d_cosim runs, with ngspice and the Icarus thread of ngspice 45's shim each waiting for the other. There is no time limit on a run, so one hang in a few hundred runs stops CI.
     - blocks the design
     - The clocked benches run the sequencer's RTL as a Verilator library (vlnggen) in d_cosim, evaluated in ngspice's own thread. The gate netlist is run as kit cells in the power bench and in Icarus in the reset test, and timed by the flow.
     - rows ``function``, ``ready_small``, ``ready_large``, ``clear``, ``idle_edges``, ``pileup_double``, ``logic_bench``, ``logic_reset_gates``, ``power_armed``
