Crossings
=========

Written by crossings/run.tcl (``make crossings``) from commit c966652 on 2026-12-25. Each bench of the table ran once, without mismatch or with two mismatch samples where its rows have samples, as ``signoff sim CONFIGURATION BENCH OPTIONS`` with the options of its crossing. The core was simulated from its extraction, the layout key of ``signoff/column.toml``, although ``signoff sim`` words every row as on the schematic. A run that failed is listed with the last line of its log.

SS, -20 C, both supplies high
-----------------------------

Options: ``--corner ss_cold --at vdd=1.98 --at vddpix=3.6`` on ``signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Block
     - Result
   * - ``full_well``
     - pixel
     - full_well_ratio, met on the schematic: 14.83683 (at least 10) at ss_cold vdd=1.98 vddpix=3.6; gain_ratio, met on the schematic: 39.36339 (at least 16) at ss_cold vdd=1.98 vddpix=3.6
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.04146 uA (at least 1) at ss_cold vdd=1.98 vddpix=3.6
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 87.35386 deg (at least 55) at ss_cold vdd=1.98 vddpix=3.6
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.938346 mV (at most 1) at ss_cold vdd=1.98 vddpix=3.6
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 466.5929 ns (at most 1000) at ss_cold vdd=1.98 vddpix=3.6
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 72.77726 deg (at least 55) at ss_cold vdd=1.98 vddpix=3.6
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 29.04 ns (at most 50) at ss_cold vdd=1.98 vddpix=3.6 sample 2; 2 values from 26.84 to 29.04; decision_time_small, met on the schematic: 29.04 ns (at most 50) at ss_cold vdd=1.98 vddpix=3.6 sample 2; 2 values from 26.84 to 29.04
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1180444 LSB (at most 0.5) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 0.058155 to 0.11804
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 410.3331 uV (at most 700) at ss_cold vdd=1.98 vddpix=3.6

SS, 85 C, both supplies low
---------------------------

Options: ``--corner ss_cold --at temp=85`` on ``signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Block
     - Result
   * - ``full_well``
     - pixel
     - full_well_ratio, met on the schematic: 20.43364 (at least 10) at ss_cold temp=85.0; gain_ratio, met on the schematic: 38.42187 (at least 16) at ss_cold temp=85.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 4.18091 uA (at least 1) at ss_cold temp=85.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 94.61377 deg (at least 55) at ss_cold temp=85.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.204659 mV (at most 1) at ss_cold temp=85.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 407.3394 ns (at most 1000) at ss_cold temp=85.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 74.04422 deg (at least 55) at ss_cold temp=85.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_cold temp=85.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 23.19 ns (at most 50) at ss_cold temp=85.0 sample 2; 2 values from 21.94 to 23.19; decision_time_small, met on the schematic: 23.19 ns (at most 50) at ss_cold temp=85.0 sample 2; 2 values from 21.94 to 23.19
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.08573867 LSB (at most 0.5) at ss_cold temp=85.0 sample 1; 2 values from 0.052776 to 0.085739
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 483.9338 uV (at most 700) at ss_cold temp=85.0

FF, 85 C, both supplies low
---------------------------

Options: ``--corner ff_hot --at vdd=1.62 --at vddpix=3.0`` on ``signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Block
     - Result
   * - ``full_well``
     - pixel
     - full_well_ratio, met on the schematic: 27.99362 (at least 10) at ff_hot vdd=1.62 vddpix=3.0; gain_ratio, met on the schematic: 35.76851 (at least 16) at ff_hot vdd=1.62 vddpix=3.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 5.42871 uA (at least 1) at ff_hot vdd=1.62 vddpix=3.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 85.77635 deg (at least 55) at ff_hot vdd=1.62 vddpix=3.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, missed on the schematic: 1.01272 mV (at most 1) at ff_hot vdd=1.62 vddpix=3.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 324.7365 ns (at most 1000) at ff_hot vdd=1.62 vddpix=3.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 65.89568 deg (at least 55) at ff_hot vdd=1.62 vddpix=3.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 16.46 ns (at most 50) at ff_hot vdd=1.62 vddpix=3.0 sample 2; 2 values from 15.39 to 16.46; decision_time_small, met on the schematic: 16.46 ns (at most 50) at ff_hot vdd=1.62 vddpix=3.0 sample 2; 2 values from 15.39 to 16.46
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.09324936 LSB (at most 0.5) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 0.046869 to 0.093249
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 521.2568 uV (at most 700) at ff_hot vdd=1.62 vddpix=3.0

FF, -20 C, both supplies high
-----------------------------

Options: ``--corner ff_hot --at temp=-20`` on ``signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Block
     - Result
   * - ``full_well``
     - pixel
     - full_well_ratio, met on the schematic: 18.75474 (at least 10) at ff_hot temp=-20.0; gain_ratio, met on the schematic: 36.76381 (at least 16) at ff_hot temp=-20.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.91292 uA (at least 1) at ff_hot temp=-20.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 83.97472 deg (at least 55) at ff_hot temp=-20.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.650203 mV (at most 1) at ff_hot temp=-20.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 363.1629 ns (at most 1000) at ff_hot temp=-20.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 63.91424 deg (at least 55) at ff_hot temp=-20.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_hot temp=-20.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 20.55 ns (at most 50) at ff_hot temp=-20.0 sample 2; 2 values from 18.95 to 20.55; decision_time_small, met on the schematic: 20.55 ns (at most 50) at ff_hot temp=-20.0 sample 2; 2 values from 18.95 to 20.55
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1432786 LSB (at most 0.5) at ff_hot temp=-20.0 sample 1; 2 values from 0.073925 to 0.14328
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 438.4393 uV (at most 700) at ff_hot temp=-20.0

SS, -20 C, both supplies low, res and cap low
---------------------------------------------

Options: ``--corner ss_passives_low`` on ``crossings/passives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Block
     - Result
   * - ``full_well``
     - pixel
     - full_well_ratio, met on the schematic: 12.09155 (at least 10) at ss_passives_low; gain_ratio, met on the schematic: 30.13837 (at least 16) at ss_passives_low
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 4.18702 uA (at least 1) at ss_passives_low
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 93.33749 deg (at least 55) at ss_passives_low
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.355025 mV (at most 1) at ss_passives_low
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 351.2253 ns (at most 1000) at ss_passives_low
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 66.52765 deg (at least 55) at ss_passives_low
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_passives_low sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 22.68 ns (at most 50) at ss_passives_low sample 2; 2 values from 21.57 to 22.68; decision_time_small, met on the schematic: 22.68 ns (at most 50) at ss_passives_low sample 2; 2 values from 21.57 to 22.68
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.0991849 LSB (at most 0.5) at ss_passives_low sample 1; 2 values from 0.052389 to 0.099185
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 437.0184 uV (at most 700) at ss_passives_low

FF, 85 C, both supplies high, res and cap high
----------------------------------------------

Options: ``--corner ff_passives_high`` on ``crossings/passives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bench
     - Block
     - Result
   * - ``full_well``
     - pixel
     - full_well_ratio, met on the schematic: 34.1511 (at least 10) at ff_passives_high; gain_ratio, met on the schematic: 46.71983 (at least 16) at ff_passives_high
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.91518 uA (at least 1) at ff_passives_high
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 85.29321 deg (at least 55) at ff_passives_high
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.0386434 mV (at most 1) at ff_passives_high
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 416.1959 ns (at most 1000) at ff_passives_high
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 73.12257 deg (at least 55) at ff_passives_high
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_passives_high sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 23.88 ns (at most 50) at ff_passives_high sample 2; 2 values from 21.36 to 23.88; decision_time_small, met on the schematic: 23.88 ns (at most 50) at ff_passives_high sample 2; 2 values from 21.36 to 23.88
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1114743 LSB (at most 0.5) at ff_passives_high sample 1; 2 values from 0.059237 to 0.11147
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 489.323 uV (at most 700) at ff_passives_high

