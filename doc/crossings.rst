Crossings
=========

Written by crossings/run.tcl (``make crossings``) from commit e32abfb on 2026-12-26. Each bench of the table ran once, without mismatch or with two mismatch samples where its rows have samples, as ``signoff sim CONFIGURATION BENCH OPTIONS`` with the options of its crossing. The core was simulated from its extraction, the layout key of ``signoff/column.toml``, although ``signoff sim`` words every row as on the schematic. A run that failed is listed with the last line of its log.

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
     - full_well_ratio, met on the schematic: 13.26029 (at least 10) at ss_cold vdd=1.98 vddpix=3.6; gain_ratio, met on the schematic: 33.40791 (at least 16) at ss_cold vdd=1.98 vddpix=3.6
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.04146 uA (at least 1) at ss_cold vdd=1.98 vddpix=3.6; bias_ok_low, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6; bias_ok_high, met on the schematic: 1 (at least 0.9) at ss_cold vdd=1.98 vddpix=3.6; bias_ok_rise, met on the schematic: 71.32015 us (at most 100) at ss_cold vdd=1.98 vddpix=3.6
   * - ``bias_reference``
     - bias reference and detectors
     - reference_start, met on the schematic: 18.09796 us (at most 25) at ss_cold vdd=1.98 vddpix=3.6; vddpix_threshold, met on the schematic: 2.900132 V (at least 2.85, at most 2.95) at ss_cold vdd=1.98 vddpix=3.6; vdda_threshold, met on the schematic: 1.580671 V (at least 1.55, at most 1.6) at ss_cold vdd=1.98 vddpix=3.6
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 79.73328 deg (at least 55) at ss_cold vdd=1.98 vddpix=3.6
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.944193 mV (at most 1) at ss_cold vdd=1.98 vddpix=3.6
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 466.5929 ns (at most 1000) at ss_cold vdd=1.98 vddpix=3.6
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 72.77726 deg (at least 55) at ss_cold vdd=1.98 vddpix=3.6
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 30.89 ns (at most 50) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 29.51 to 30.89; decision_time_small, met on the schematic: 30.89 ns (at most 50) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 29.51 to 30.89
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.2173286 LSB (at most 0.5) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 0.069452 to 0.21733
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 393.7926 uV (at most 700) at ss_cold vdd=1.98 vddpix=3.6
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.956 mV (at least -5, at most 5) at ss_cold vdd=1.98 vddpix=3.6 sample 2; 2 values from -0.956 to -0.352; startup_clocks, met on the schematic: 34 (at most 40) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 34 to 34
   * - ``reset_sample``
     - reference after RST and black sun
     - reset_step_rejection, met on the schematic: 0.0197885 (at least -0.1, at most 0.1) at ss_cold vdd=1.98 vddpix=3.6; dark_offset, met on the schematic: 3.5534 mV (at least -20, at most 20) at ss_cold vdd=1.98 vddpix=3.6; black_sun_select, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6; black_sun_full_scale, met on the schematic: 600.998 mV (at least 0) at ss_cold vdd=1.98 vddpix=3.6
   * - ``gain_latch``
     - gain latch
     - gain_latch, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6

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
     - full_well_ratio, met on the schematic: 17.07833 (at least 10) at ss_cold temp=85.0; gain_ratio, met on the schematic: 33.92445 (at least 16) at ss_cold temp=85.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 4.18083 uA (at least 1) at ss_cold temp=85.0; bias_ok_low, met on the schematic: 1 (at least 1) at ss_cold temp=85.0; bias_ok_high, met on the schematic: 0.9999999 (at least 0.9) at ss_cold temp=85.0; bias_ok_rise, met on the schematic: 78.00864 us (at most 100) at ss_cold temp=85.0
   * - ``bias_reference``
     - bias reference and detectors
     - reference_start, met on the schematic: 19.66641 us (at most 25) at ss_cold temp=85.0; vddpix_threshold, met on the schematic: 2.905265 V (at least 2.85, at most 2.95) at ss_cold temp=85.0; vdda_threshold, met on the schematic: 1.570787 V (at least 1.55, at most 1.6) at ss_cold temp=85.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 80.231 deg (at least 55) at ss_cold temp=85.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.204619 mV (at most 1) at ss_cold temp=85.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 407.3395 ns (at most 1000) at ss_cold temp=85.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 74.04422 deg (at least 55) at ss_cold temp=85.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_cold temp=85.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 24.22 ns (at most 50) at ss_cold temp=85.0 sample 1; 2 values from 23.28 to 24.22; decision_time_small, met on the schematic: 24.22 ns (at most 50) at ss_cold temp=85.0 sample 1; 2 values from 23.28 to 24.22
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1695533 LSB (at most 0.5) at ss_cold temp=85.0 sample 1; 2 values from 0.058302 to 0.16955
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 454.2842 uV (at most 700) at ss_cold temp=85.0
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: 0.406 mV (at least -5, at most 5) at ss_cold temp=85.0 sample 2; 2 values from -0.015 to 0.406; startup_clocks, met on the schematic: 34 (at most 40) at ss_cold temp=85.0 sample 1; 2 values from 34 to 34
   * - ``reset_sample``
     - reference after RST and black sun
     - reset_step_rejection, met on the schematic: 0.07239568 (at least -0.1, at most 0.1) at ss_cold temp=85.0; dark_offset, met on the schematic: 8.334 mV (at least -20, at most 20) at ss_cold temp=85.0; black_sun_select, met on the schematic: 1 (at least 1) at ss_cold temp=85.0; black_sun_full_scale, met on the schematic: 339.767 mV (at least 0) at ss_cold temp=85.0
   * - ``gain_latch``
     - gain latch
     - gain_latch, met on the schematic: 1 (at least 1) at ss_cold temp=85.0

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
     - full_well_ratio, met on the schematic: 21.09971 (at least 10) at ff_hot vdd=1.62 vddpix=3.0; gain_ratio, met on the schematic: 33.68398 (at least 16) at ff_hot vdd=1.62 vddpix=3.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 5.42871 uA (at least 1) at ff_hot vdd=1.62 vddpix=3.0; bias_ok_low, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0; bias_ok_high, met on the schematic: 0.9999995 (at least 0.9) at ff_hot vdd=1.62 vddpix=3.0; bias_ok_rise, met on the schematic: 50.86669 us (at most 100) at ff_hot vdd=1.62 vddpix=3.0
   * - ``bias_reference``
     - bias reference and detectors
     - reference_start, met on the schematic: 15.2761 us (at most 25) at ff_hot vdd=1.62 vddpix=3.0; vddpix_threshold, met on the schematic: 2.895889 V (at least 2.85, at most 2.95) at ff_hot vdd=1.62 vddpix=3.0; vdda_threshold, met on the schematic: 1.565742 V (at least 1.55, at most 1.6) at ff_hot vdd=1.62 vddpix=3.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 73.90014 deg (at least 55) at ff_hot vdd=1.62 vddpix=3.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, missed on the schematic: 1.0127 mV (at most 1) at ff_hot vdd=1.62 vddpix=3.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 324.7367 ns (at most 1000) at ff_hot vdd=1.62 vddpix=3.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 65.89568 deg (at least 55) at ff_hot vdd=1.62 vddpix=3.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 17.55 ns (at most 50) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 16.43 to 17.55; decision_time_small, met on the schematic: 17.55 ns (at most 50) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 16.43 to 17.55
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1858808 LSB (at most 0.5) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 0.054144 to 0.18588
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 487.5235 uV (at most 700) at ff_hot vdd=1.62 vddpix=3.0
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -1.102 mV (at least -5, at most 5) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from -1.102 to 0.007; startup_clocks, met on the schematic: 34 (at most 40) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 34 to 34
   * - ``reset_sample``
     - reference after RST and black sun
     - reset_step_rejection, met on the schematic: 0.06897725 (at least -0.1, at most 0.1) at ff_hot vdd=1.62 vddpix=3.0; dark_offset, met on the schematic: 8.8079 mV (at least -20, at most 20) at ff_hot vdd=1.62 vddpix=3.0; black_sun_select, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0; black_sun_full_scale, met on the schematic: 399.631 mV (at least 0) at ff_hot vdd=1.62 vddpix=3.0
   * - ``gain_latch``
     - gain latch
     - gain_latch, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0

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
     - full_well_ratio, met on the schematic: 15.49268 (at least 10) at ff_hot temp=-20.0; gain_ratio, met on the schematic: 32.7978 (at least 16) at ff_hot temp=-20.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.91294 uA (at least 1) at ff_hot temp=-20.0; bias_ok_low, met on the schematic: 1 (at least 1) at ff_hot temp=-20.0; bias_ok_high, met on the schematic: 1 (at least 0.9) at ff_hot temp=-20.0; bias_ok_rise, met on the schematic: 45.65015 us (at most 100) at ff_hot temp=-20.0
   * - ``bias_reference``
     - bias reference and detectors
     - reference_start, met on the schematic: 14.28967 us (at most 25) at ff_hot temp=-20.0; vddpix_threshold, met on the schematic: 2.892381 V (at least 2.85, at most 2.95) at ff_hot temp=-20.0; vdda_threshold, met on the schematic: 1.57605 V (at least 1.55, at most 1.6) at ff_hot temp=-20.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 75.75106 deg (at least 55) at ff_hot temp=-20.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.64937 mV (at most 1) at ff_hot temp=-20.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 363.1629 ns (at most 1000) at ff_hot temp=-20.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 63.91424 deg (at least 55) at ff_hot temp=-20.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_hot temp=-20.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 22.25 ns (at most 50) at ff_hot temp=-20.0 sample 1; 2 values from 20.66 to 22.25; decision_time_small, met on the schematic: 22.25 ns (at most 50) at ff_hot temp=-20.0 sample 1; 2 values from 20.66 to 22.25
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.2677636 LSB (at most 0.5) at ff_hot temp=-20.0 sample 1; 2 values from 0.081675 to 0.26776
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 418.4502 uV (at most 700) at ff_hot temp=-20.0
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.519 mV (at least -5, at most 5) at ff_hot temp=-20.0 sample 1; 2 values from -0.519 to -0.229; startup_clocks, met on the schematic: 34 (at most 40) at ff_hot temp=-20.0 sample 1; 2 values from 34 to 34
   * - ``reset_sample``
     - reference after RST and black sun
     - reset_step_rejection, met on the schematic: 0.003298007 (at least -0.1, at most 0.1) at ff_hot temp=-20.0; dark_offset, met on the schematic: 2.0284 mV (at least -20, at most 20) at ff_hot temp=-20.0; black_sun_select, met on the schematic: 1 (at least 1) at ff_hot temp=-20.0; black_sun_full_scale, met on the schematic: 730.557 mV (at least 0) at ff_hot temp=-20.0
   * - ``gain_latch``
     - gain latch
     - gain_latch, met on the schematic: 1 (at least 1) at ff_hot temp=-20.0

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
     - full_well_ratio, met on the schematic: 10.75869 (at least 10) at ss_passives_low; gain_ratio, met on the schematic: 27.12745 (at least 16) at ss_passives_low
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 4.18701 uA (at least 1) at ss_passives_low; bias_ok_low, met on the schematic: 1 (at least 1) at ss_passives_low; bias_ok_high, met on the schematic: 1 (at least 0.9) at ss_passives_low; bias_ok_rise, met on the schematic: 43.32711 us (at most 100) at ss_passives_low
   * - ``bias_reference``
     - bias reference and detectors
     - reference_start, met on the schematic: 14.14328 us (at most 25) at ss_passives_low; vddpix_threshold, met on the schematic: 2.889837 V (at least 2.85, at most 2.95) at ss_passives_low; vdda_threshold, met on the schematic: 1.563344 V (at least 1.55, at most 1.6) at ss_passives_low
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 77.36586 deg (at least 55) at ss_passives_low
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.354979 mV (at most 1) at ss_passives_low
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 351.2253 ns (at most 1000) at ss_passives_low
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 66.52765 deg (at least 55) at ss_passives_low
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_passives_low sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 23.02 ns (at most 50) at ss_passives_low sample 1; 2 values from 22.3 to 23.02; decision_time_small, met on the schematic: 23.02 ns (at most 50) at ss_passives_low sample 1; 2 values from 22.3 to 23.02
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1957467 LSB (at most 0.5) at ss_passives_low sample 1; 2 values from 0.058169 to 0.19575
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 409.5717 uV (at most 700) at ss_passives_low
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.626 mV (at least -5, at most 5) at ss_passives_low sample 2; 2 values from -0.626 to -0.089; startup_clocks, met on the schematic: 34 (at most 40) at ss_passives_low sample 2; 2 values from 33 to 34
   * - ``reset_sample``
     - reference after RST and black sun
     - reset_step_rejection, met on the schematic: 0.0106497 (at least -0.1, at most 0.1) at ss_passives_low; dark_offset, met on the schematic: 1.7612 mV (at least -20, at most 20) at ss_passives_low; black_sun_select, met on the schematic: 1 (at least 1) at ss_passives_low; black_sun_full_scale, met on the schematic: 242.736 mV (at least 0) at ss_passives_low
   * - ``gain_latch``
     - gain latch
     - gain_latch, met on the schematic: 1 (at least 1) at ss_passives_low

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
     - full_well_ratio, met on the schematic: 25.19397 (at least 10) at ff_passives_high; gain_ratio, met on the schematic: 40.60993 (at least 16) at ff_passives_high
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.91518 uA (at least 1) at ff_passives_high; bias_ok_low, met on the schematic: 1 (at least 1) at ff_passives_high; bias_ok_high, met on the schematic: 0.9999996 (at least 0.9) at ff_passives_high; bias_ok_rise, met on the schematic: 82.39474 us (at most 100) at ff_passives_high
   * - ``bias_reference``
     - bias reference and detectors
     - reference_start, met on the schematic: 20.20628 us (at most 25) at ff_passives_high; vddpix_threshold, met on the schematic: 2.905475 V (at least 2.85, at most 2.95) at ff_passives_high; vdda_threshold, met on the schematic: 1.580937 V (at least 1.55, at most 1.6) at ff_passives_high
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 77.69844 deg (at least 55) at ff_passives_high
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.0388259 mV (at most 1) at ff_passives_high
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 416.1968 ns (at most 1000) at ff_passives_high
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 73.12254 deg (at least 55) at ff_passives_high
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_passives_high sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 26.5 ns (at most 50) at ff_passives_high sample 1; 2 values from 24.02 to 26.5; decision_time_small, met on the schematic: 26.5 ns (at most 50) at ff_passives_high sample 1; 2 values from 24.02 to 26.5
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.2049616 LSB (at most 0.5) at ff_passives_high sample 1; 2 values from 0.066625 to 0.20496
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 454.54 uV (at most 700) at ff_passives_high
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -1.013 mV (at least -5, at most 5) at ff_passives_high sample 2; 2 values from -1.013 to -0.478; startup_clocks, met on the schematic: 34 (at most 40) at ff_passives_high sample 1; 2 values from 34 to 34
   * - ``reset_sample``
     - reference after RST and black sun
     - reset_step_rejection, met on the schematic: 0.0312323 (at least -0.1, at most 0.1) at ff_passives_high; dark_offset, met on the schematic: 9.1381 mV (at least -20, at most 20) at ff_passives_high; black_sun_select, met on the schematic: 1 (at least 1) at ff_passives_high; black_sun_full_scale, met on the schematic: 744.11 mV (at least 0) at ff_passives_high
   * - ``gain_latch``
     - gain latch
     - gain_latch, met on the schematic: 1 (at least 1) at ff_passives_high

