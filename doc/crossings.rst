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

The figures below come from ``make crossings`` on commit 12a2b1f, schematic blocks with peak_core extracted, no mismatch samples (rows that are judged on 20 samples give their figure for the nominal devices). Each cell gives the worst figure of the bench at that corner. Every row was met.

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
     - 35.23 to 35.34
     - 43.50 to 43.60
     - 43.84 to 44.06
     - 35.12 to 35.33
   * - tail (gain), %
     - -1 to 1
     - 0.24
     - 0.23
     - 0.30
     - 0.13
   * - stability_csa, shaper, baseline, peak, buffer (stability), deg
     - at least 45
     - 114.7, 52.6, 82.3, 49.9, 59.9
     - 116.9, 52.8, 78.6, 55.0, 51.5
     - 114.3, 48.2, 77.0, 52.7, 57.7
     - 106.5, 56.6, 83.6, 65.0, 54.6
   * - startup (startup), ms
     - at most 10
     - 1.03
     - 1.51
     - 1.03
     - 1.33
   * - startup_csa_out and startup_corr (startup), mV
     - -5 to 5
     - within 0.005
     - within 0.005
     - within 0.001
     - within 0.012
   * - held_peak (peak), mV, nominal devices
     - -20 to 20
     - -3.9
     - 3.0
     - 1.3
     - -3.2
   * - ready_small_offset (threshold), us
     - at most 3
     - 2.38
     - 2.27
     - 2.11
     - 2.96
   * - noise_trigger margin (trigger), mV, nominal devices
     - at least 0
     - 12.6
     - 9.4
     - 9.1
     - 14.5
   * - function (channel), held 16 fC above the baseline, mV
     - 524 to 756
     - 559.6
     - 697.2
     - 700.4
     - 558.9
   * - ready_small, ready_large, clear (channel), us
     - 3, 3, 1
     - 2.28, 1.78, 0.27
     - 2.17, 1.77, 0.28
     - 2.11, 1.81, 0.24
     - 2.66, 1.86, 0.28
   * - idle_edges and held_small_after_large (channel)
     - 0, -20 to 20 mV
     - 0, -0.4
     - 0, 3.5
     - 0, 1.3
     - 0, -1.0
   * - pileup_single, pileup_double, pileup_clear (pileup), flags
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
   * - timer delay against the lone 16 fC pulse and the double (pileup), us
     -
     - 4.36 against 3.87 and 5.28
     - 3.03 against 2.31 and 4.10
     - 2.68 against 2.41 and 3.99
     - 5.01 against 4.04 and 5.49

The thinnest margins at the crossings are ready_small_offset at ff_hot_rc_high (0.04 us, the same 2.96 us as on commit 85461cd, before the peak detector changed), the gain at ff_hot_rc_high (1.1 mV/fC above its lower limit) and stability_peak at ss_cold_high_vdd (4.9 deg).

The first run, on commit f4849f1, missed gain and function at ss_cold_rc_low (48.05 mV/fC and 768.0 mV for 16 fC), because the nmos pair of the shaper's gain stage left saturation near the top of a large pulse at 1.62 V and -40 C. The gain stage was mended (design failure notes of the shaper, "Gain stage pair out of saturation at 1.62 V and cold"). The first pulse timer, sensed by a kit inverter, missed the double hit at ff_hot_rc_high and at ss_cold_rc_low in a run of the pileup bench at these corners on commit 6ce8e18 (design failure notes of the sequencer, "Pile-up under one discriminator pulse").
