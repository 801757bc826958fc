Crossings
=========

The sign-off corners pair slow devices with cold, low supply and high passives (ss_cold) and fast devices with hot, high supply and low passives (ff_hot). ``make crossings`` runs each block's shortest bench once at the other corners that the specification's ranges allow, from ``benches/crossings.toml``, which includes ``signoff/nespeak.toml`` and adds these corners. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res_high_po and cap_mim_m3_1
   * - ss_cold_high_vdd
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

The figures below come from ``make crossings`` on commit 86e17d2, schematic blocks with peak_core extracted, no mismatch samples (rows that are judged on 20 samples give their figure for the nominal devices). Each cell gives the worst figure of the bench at that corner. Every row was met.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - gain (gain), mV/fC at 1 to 16 fC
     - 34 to 46
     - 35.32 to 35.44
     - 43.94 to 44.03
     - 44.27 to 44.78
     - 35.20 to 35.45
   * - tail (gain), %
     - -1 to 1
     - 0.50
     - 0.49
     - 0.41
     - 0.39
   * - stability_csa, shaper, baseline, peak, buffer (stability), deg
     - at least 45
     - 102.0, 52.6, 82.3, 58.7, 54.6
     - 125.1, 52.8, 78.6, 55.6, 53.2
     - 119.5, 48.2, 77.0, 55.8, 52.5
     - 98.9, 56.6, 83.6, 70.0, 57.7
   * - startup (startup), ms
     - at most 10
     - 1.03
     - 1.51
     - 1.03
     - 1.31
   * - startup_csa_out and startup_corr (startup), mV
     - -5 to 5
     - within 0.004
     - within 0.001
     - within 0.001
     - within 0.013
   * - held_peak (peak), mV, nominal devices
     - -20 to 20
     - 2.7
     - 9.9
     - 6.1
     - 5.3
   * - ready_small_offset (threshold), us
     - at most 3
     - 2.38
     - 2.17
     - 2.01
     - 2.86
   * - noise_trigger margin (trigger), mV, nominal devices
     - at least 0
     - 12.5
     - 9.2
     - 9.0
     - 14.4
   * - function (channel), held 16 fC above the baseline, mV
     - 524 to 756
     - 563.2
     - 710.4
     - 716.2
     - 565.6
   * - ready_small, ready_large, clear (channel), us
     - 3, 3, 1
     - 2.28, 1.78, 0.27
     - 2.17, 1.77, 0.28
     - 2.01, 1.81, 0.24
     - 2.56, 1.86, 0.28
   * - idle_edges and held_small_after_large (channel)
     - 0, -20 to 20 mV
     - 0, 3.3
     - 0, 8.4
     - 0, 7.1
     - 0, 3.7

The first run, on commit f4849f1, missed gain and function at ss_cold_rc_low (48.05 mV/fC and 768.0 mV for 16 fC), because the nmos pair of the shaper's gain stage left saturation near the top of a large pulse at 1.62 V and -40 C. The gain stage was mended (design failure notes of the shaper, "Gain stage pair out of saturation at 1.62 V and cold"), and the run above is the one after it. The thinnest margins at the crossings are ready_small_offset at ff_hot_rc_high (0.14 us) and the gain at ff_hot_rc_high (1.2 mV/fC above its lower limit).

The pulse timer came after that run. Its bench, pileup, was run at the crossings on commit 6ce8e18 (``signoff sim benches/crossings.toml pileup --corner ss_cold_high_vdd,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high --samples 0``), and ``make crossings`` now includes it. The first timer, sensed by a kit inverter, missed the double hit at ff_hot_rc_high and at ss_cold_rc_low (design failure notes of the sequencer, "Pile-up under one discriminator pulse").

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - pileup_single, pileup_double, pileup_clear (pileup), flags
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
   * - timer delay against the lone 16 fC pulse and the double (pileup), us
     -
     - 4.36 against 3.89 and 5.27
     - 3.03 against 2.22 and 4.05
     - 2.89 against 2.17 and 1.96 (disc low for 16 ns between the hits)
     - 5.01 against 4.04 and 5.47
