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
   * - C8
     - held_peak at ff_hot on 200 samples read 20.39 mV.
     - misses a row
     - Gate capacitance sized with its extracted wiring, the peak_core ota's current doubled, longer mirrors, and hold_buffer's sources and mirror stacked.
     - rows ``held_peak`` and ``held_peak_200`` (``make mismatch``)

Review of the front-end change for the application
--------------------------------------------------

The change planned for gain against detector capacitance and for supply rejection was put before one reviewer who had the specification, the plan, the earlier reviews, the change and the netlists of commit 4065442, and no part in the design. The change as reviewed: the csa exports its reset gate and the shaper's pole-zero outputs sit on it (the shaper's own copy of the reset goes); four pole-zero units instead of eight, with C1 halved and R1 doubled; the csa's input branch raised from 22 to about 30 uA; every capacitance on in returned to vdd; the integrator's reference made vdd less a fixed drop; the passive pole made a 4 to 1 divider with its capacitor split 4 to 1 between vdd and vss; and the gain stage given a gain of 5 with its return to vdd alone. The reviewer ran ``signoff sim`` and decks of its own on copies (stated per finding) and worked the rest by hand from the kit's model values.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the integrator resting 0.15 to 0.2 V below vdd, a 16 fC hit (0.28 V at the integrator at tt, 0.31 V at ff_hot) clips from about 5 fC. Moved up to vdd less 0.2 V, the integrator pair's tail sits 0.42 V above its mirror diode's drain at ss_cold, and the gain stage's pair (pole at 0.8 of the integrator) leaves saturation at ss_cold and at the 16 fC peak at ff_hot (hand analysis from the operating points of commit 4065442).
     - blocks the design
     - The integrator's reference became a level chain 0.58 to 0.74 V below vdd (a resistor drop and an nmos diode, filtered to vdd), so the integrator rests 0.56 to 0.71 V under vdd, room for the 0.46 V of a 16 fC hit; the integrator and gain-stage pairs took their bodies on their tails. Supply attempts 3 and 4, not kept (held_peak, see R6).
     - gain and tail rows at three corners in supply attempt 4 (16 fC within 1.12% of 1 fC, tail at most 0.48%), attempt record "Supply rejection"
   * - R2
     - With the gain stage's return on vdd alone, its DC level needs R3 I_corr = 0.65 V + 4 V_drop, so the correction sink carries 0.48 uA at V_drop = 0.2 V instead of the 56 nA measured today. Its white noise reaches sh_out through R3 at 85 to 140 e- at ff_hot (26 e- today), and the gain from corr to sh_out rises 9 to 25 times, which moves the baseline holder's crossover from 400 Hz to 4 to 10 kHz and the baseline's displacement by a large hit by the same factor (hand analysis).
     - misses the ENC budget, risks stability_baseline and small hits after large ones
     - The gain stage's return goes to an nmos follower of the reference chain instead of vdd, which leaves about 80 nA to the correction. A return on vdd with a 0.7 V drop needed 1.1 uA and gave 461.3 e- at ff_hot. Supply attempts 3 and 4, not kept.
     - enc row at three corners in supply attempt 4 (314.4, 311.7 and 347.4 e-); stability_baseline 79.0 to 81.5 deg
   * - R3
     - With C3 (0.12 pF) across R3 and nothing across the return resistor, the gain stage cancels the supply only at DC: the supply coefficient at sh_out is 0.8 j omega tau3 / (1 + j omega tau3), -6.8 dB at 300 kHz and -1.9 dB from 3 to 10 MHz (hand analysis).
     - uses most of the 0 dB budget
     - Not removed on its own. With the injection source on vdd the front end of supply attempt 4 peaks at 1.33 to 1.40 dB near 3 MHz, which its record gives to the gain stage's Miller path and a 2% lag of csa_out.
     - ``nespeak:spec:supply_gain`` in ``signoff/pending``; block gains in doc/supply.md
   * - R4
     - With the cascode gate's filter capacitor, in's wiring and the injection capacitor returned to vdd, csa_out followed vdd by 1.26, 1.13 and 1.17 at 30 kHz (tt, ss_cold, ff_hot), and by 1.012, 1.05 and 0.965 at 300 kHz. Below the filter's 2 MOhm and 7 pF corner the cascode gate is still referenced to vss, and the fold node follows the cascode gate by gm / (gm + gmbs) = 0.84. With the shaper's present transfer that leaves -3.2, -1.85 and -2.8 dB at sh_out from the csa alone (reviewer's .ac decks at the three corners).
     - leaves 2 to 3 dB for every other residual
     - The cascode gate's filter capacitor became a pmos accumulation capacitor to vdd and in's wiring returns to vdd; csa_out then followed vdd within 0.98, 2.46 and 1.06 dB, the 2.46 dB at 1 kHz at ss_cold, where the pmos cascode bias starves. The isolated p-well for the cascode was not tried. Supply attempts 3 and 4, not kept.
     - csa_out rows of doc/supply.md; ``nespeak:spec:supply_gain``
   * - R5
     - The integrator's input pair puts 72 to 74 fF from gate to body on the summing node. Referred to the input that is C / N per volt of supply: with four pole-zero units it equals a csa error of 0.11, +2.4 dB at sh_out by itself (model capacitances at the three corners).
     - misses supply_gain
     - The integrator's pair has its body on its tail, which takes its gate-to-body capacitance off the summing node. Supply attempts 3 and 4, not kept.
     - doc/supply.md (integrator in the front end)
   * - R6
     - Four pole-zero units, C1 w=8.11, R1 l=3280, a 40 um2 pair and 32 fold-sink units, with the csa's capacitors returned to vdd, gave +2.93 / -5.06 % (tt), +1.65 / -3.07 % (ss_cold) and +4.46 / -7.24 % (ff_hot) at 2 and 10 pF; csa_out's 90 % rise at 5 pF went from 555 to 266 ns at tt (``signoff sim`` gain_detector on a copy).
     - misses gain_detector
     - Confirmed by gain attempt 2 (four units, 30 uA: +4.53 and -7.48% at ff_hot). The cause was the integrator's summing node, which above the integrator's loop bandwidth looks like 1 / (C1 w_t), so part of a hit's charge waits on the detector. Gain attempt 3 cut the network to two units and slowed the integrator (1.5 pF Miller with a 100 kOhm nulling resistor), which met the row at every corner (+1.04 and -2.07% at ff_hot at worst) with ENC 310.5 to 348.0 e- and 112.9 uW. It was not kept, because held_peak then read 22.23 mV at ff_hot against 20 (20 samples), a row with no margin for the mismatch draws that any added device moves (A4).
     - ``nespeak:spec:gain_detector`` in ``signoff/pending``; attempt record "Gain against detector capacitance"
   * - R7
     - The same build gave 37.65 to 38.01 mV/fC at ss_cold and 50.26 to 50.40 at ff_hot, a ratio of 1.339 against 46 / 34 = 1.353, so the recentring must land within 0.5 %. The gain goes as N / C1, so C1, not Cf, is the absolute element: at w=8.11 it is 136.5, 155.7 and 118.7 fF (spread 1.312, against 1.306 for Cf and 1.294 for the present 11.6 um C1). A faster csa moves the spread towards the follower attempt's 1.361 (``signoff sim`` gain on a copy at ss_cold and ff_hot; MIM values from the model).
     - will miss gain
     - The gain stayed inside the window with room: 34.62 to 45.06 mV/fC (spread 1.302) in gain attempt 3 and 35.35 to 44.50 (1.259) in supply attempt 4, with C1 a 5.7 um square. C1 was not rebuilt from large units.
     - gain row at three corners in both attempts, not kept
   * - R8
     - The 109 uW of the raised input branch leaves out the pole divider (1.7 uA), the reference's resistor and current (0.5 uA) and the return and correction currents (0.7 uA), about 114 uW against the 115 uW budget (hand count).
     - costs margin
     - Counted with every part built: supply attempt 4 drew 114.69 uW at tt, after its follower and integrator sink were halved (121.38 uW before).
     - power row of supply attempt 4, not kept
   * - R9
     - With the summing node at vdd less 0.2 V, the pole-zero outputs' drains sit 0.85, 0.69 and 0.55 V above the csa reset's drain at tt, ss_cold and ff_hot, against 0.24 V today, which gave a 2.3 % ratio error. Hand estimate: a tail of about 0.7 % at ss_cold, against 0.21 % with the change's first half alone (``signoff sim`` gain on a copy).
     - costs margin on tail
     - Not cascoded. With the summing node 0.58 to 0.74 V under vdd the tail was 0.11, 0.48 and 0.10% at tt, ss_cold and ff_hot in supply attempt 4.
     - tail row at three corners in supply attempt 4, not kept

Checked and held up: the ENC after the first half of the change (four units, 30 uA input branch), 302.8 e- at tt and 348.2 e- at ff_hot against 324 and 374.5 on commit 4065442 (``signoff sim`` noise on a copy); the noise of the shared reset gate, which cancels between in and the summing node at the shaper's frequencies (hand analysis); the tail after the first half, 0.21 % at ss_cold and -0.11 % at ff_hot; the csa's phase margin with less load, at least 75.6, 73.5 and 77.5 deg over 2, 5 and 10 pF at tt, ss_cold and ff_hot (``signoff sim`` stability_detector on a copy); the cascode gate's filter capacitor as a pmos gate to vdd, which follows vdd within 0.1 to 0.3 dB at 300 kHz; the other capacitances on in (the reset output's Cgd, the floor chain, the start-up device, the input device's Cgs and Cgb), each well under 1 fF to vss or returned to vdd. The front end as landed is still that of commit 4065442: every fix above was built in the attempts named, none was kept, and the rows stand in ``signoff/pending``. The reviewer did not run a netlist of the change's second half, the crossing corners, mismatch, start-up, the channel or supply-step benches, or power.
