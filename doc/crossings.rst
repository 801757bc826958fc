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

RESULTS_PLACEHOLDER
