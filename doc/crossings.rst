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

The figures below come from ``make crossings`` on commit f4849f1, schematic blocks with peak_core extracted, no mismatch samples (rows that are judged on 20 samples print their figure for the nominal device). Each cell gives the worst figure of the bench at that corner.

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
     - 35.97 to 36.10
     - 44.84 to 45.16
     - 45.31 to 48.05, missed
     - 35.88 to 36.15
   * - tail (gain), %
     - -1 to 1
     - 0.49
     - 0.48
     - 0.40
     - 0.39
   * - stability_csa, shaper, baseline, peak, buffer (stability), deg
     - at least 45
     - 101.7, 50.2, 82.4, 58.7, 54.6
     - 124.9, 51.1, 78.7, 55.6, 53.2
     - 120.2, 47.2, 77.1, 55.8, 52.5
     - 98.5, 53.6, 83.7, 70.0, 57.7
   * - startup (startup), ms
     - at most 10
     - 1.03
     - 1.50
     - 1.03
     - 1.30
   * - startup_csa_out and startup_corr (startup), mV
     - -5 to 5
     - within 0.004
     - within 0.001
     - within 0.001
     - within 0.013
   * - held_peak (peak), mV, nominal device
     - -20 to 20
     - 2.7
     - 9.9
     - 6.1
     - 5.2
   * - ready_small_offset (threshold), us
     - at most 3
     - 2.38
     - 2.17
     - 2.01
     - 2.76
   * - noise_trigger margin (trigger), mV, nominal device
     - at least 0
     - 12.4
     - 8.8
     - 8.7
     - 14.2
   * - function (channel), held 16 fC above the baseline, mV
     - 524 to 756
     - 573.6
     - 729.4
     - 768.0, missed
     - 576.3
   * - ready_small, ready_large, clear (channel), us
     - 3, 3, 1
     - 2.28, 1.78, 0.27
     - 2.17, 1.77, 0.28
     - 2.01, 1.81, 0.24
     - 2.56, 1.86, 0.28
   * - idle_edges and held_small_after_large (channel)
     - 0, -20 to 20 mV
     - 0, 3.3
     - 0, 8.6
     - 0, 7.2
     - 0, 3.9

At ss_cold_rc_low (slow devices, 1.62 V, -40 C, res and cap low) the gain misses its upper limit. Cf is 12% small at cap low, as at ff_hot, and at 1.62 V and -40 C the gain also rises by 6% from 1 to 16 fC, which puts the 16 fC hit at 48.05 mV/fC and its held amplitude at 768 mV. At 1.98 V and -40 C the same rise is 0.3%. This case stands in ``signoff/pending`` as ``crossing_gain``.

