Crossings
=========

Written by crossings/run.tcl (``make crossings``) from commit eba550c on 2026-12-25. Each bench of the table ran once, without mismatch or with two mismatch samples where its rows have samples, as ``signoff sim CONFIGURATION BENCH OPTIONS`` with the options of its crossing. The core was simulated from its extraction, the layout key of ``signoff/column.toml``, although ``signoff sim`` words every row as on the schematic. A run that failed is listed with the last line of its log.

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
     - full_well_ratio, met on the schematic: 14.85005 (at least 10) at ss_cold vdd=1.98 vddpix=3.6; gain_ratio, met on the schematic: 39.39584 (at least 16) at ss_cold vdd=1.98 vddpix=3.6
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.04146 uA (at least 1) at ss_cold vdd=1.98 vddpix=3.6; bias_ok_low, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6; bias_ok_high, met on the schematic: 1 (at least 0.9) at ss_cold vdd=1.98 vddpix=3.6; bias_ok_rise, missed on the schematic: 102.4312 us (at most 100) at ss_cold vdd=1.98 vddpix=3.6
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 87.35383 deg (at least 55) at ss_cold vdd=1.98 vddpix=3.6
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
     - decision, met on the schematic: 1 (at least 1) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 29 ns (at most 50) at ss_cold vdd=1.98 vddpix=3.6 sample 2; 2 values from 26.77 to 29; decision_time_small, met on the schematic: 29 ns (at most 50) at ss_cold vdd=1.98 vddpix=3.6 sample 2; 2 values from 26.77 to 29
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1951289 LSB (at most 0.5) at ss_cold vdd=1.98 vddpix=3.6 sample 2; 2 values from 0.064214 to 0.19513
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 427.9224 uV (at most 700) at ss_cold vdd=1.98 vddpix=3.6
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.321 mV (at least -5, at most 5) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from -0.321 to 0.001; startup_clocks, met on the schematic: 34 (at most 40) at ss_cold vdd=1.98 vddpix=3.6 sample 1; 2 values from 34 to 34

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
     - full_well_ratio, met on the schematic: 20.44878 (at least 10) at ss_cold temp=85.0; gain_ratio, met on the schematic: 38.45706 (at least 16) at ss_cold temp=85.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, not measured: 1 of 1 runs gave no value: at ss_cold temp=85.0, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_hot/bias_startup/run/spec/bias_startup/ss_cold_temp_85.0/post.log; bias_ok_low, not measured: 1 of 1 runs gave no value: at ss_cold temp=85.0, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_hot/bias_startup/run/spec/bias_startup/ss_cold_temp_85.0/post.log; bias_ok_high, not measured: 1 of 1 runs gave no value: at ss_cold temp=85.0, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_hot/bias_startup/run/spec/bias_startup/ss_cold_temp_85.0/post.log; bias_ok_rise, not measured: 1 of 1 runs gave no value: at ss_cold temp=85.0, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_hot/bias_startup/run/spec/bias_startup/ss_cold_temp_85.0/post.log
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 94.61367 deg (at least 55) at ss_cold temp=85.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.204659 mV (at most 1) at ss_cold temp=85.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 407.3395 ns (at most 1000) at ss_cold temp=85.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 74.04422 deg (at least 55) at ss_cold temp=85.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ss_cold temp=85.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 23.2 ns (at most 50) at ss_cold temp=85.0 sample 2; 2 values from 21.92 to 23.2; decision_time_small, met on the schematic: 23.2 ns (at most 50) at ss_cold temp=85.0 sample 2; 2 values from 21.92 to 23.2
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1490136 LSB (at most 0.5) at ss_cold temp=85.0 sample 2; 2 values from 0.054401 to 0.14901
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 475.8528 uV (at most 700) at ss_cold temp=85.0
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, not measured: 2 of 2 runs gave no value: at ss_cold temp=85.0 sample 1, the command of bench startup_cal exited with 1: ok_us = failed; see build/crossings/slow_hot/startup_cal/run/spec/startup_cal/ss_cold_temp_85.0_sample_1/command.log; startup_clocks, not measured: 2 of 2 runs gave no value: at ss_cold temp=85.0 sample 1, the command of bench startup_cal exited with 1: ok_us = failed; see build/crossings/slow_hot/startup_cal/run/spec/startup_cal/ss_cold_temp_85.0_sample_1/command.log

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
     - full_well_ratio, met on the schematic: 27.99517 (at least 10) at ff_hot vdd=1.62 vddpix=3.0; gain_ratio, met on the schematic: 35.8651 (at least 16) at ff_hot vdd=1.62 vddpix=3.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 5.4287 uA (at least 1) at ff_hot vdd=1.62 vddpix=3.0; bias_ok_low, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0; bias_ok_high, met on the schematic: 0.9999995 (at least 0.9) at ff_hot vdd=1.62 vddpix=3.0; bias_ok_rise, met on the schematic: 43.75824 us (at most 100) at ff_hot vdd=1.62 vddpix=3.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 85.77652 deg (at least 55) at ff_hot vdd=1.62 vddpix=3.0
   * - ``sampler``
     - sampler
     - hold_at_full_scale, missed on the schematic: 1.01272 mV (at most 1) at ff_hot vdd=1.62 vddpix=3.0
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 324.7367 ns (at most 1000) at ff_hot vdd=1.62 vddpix=3.0
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 65.89568 deg (at least 55) at ff_hot vdd=1.62 vddpix=3.0
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 16.46 ns (at most 50) at ff_hot vdd=1.62 vddpix=3.0 sample 2; 2 values from 15.36 to 16.46; decision_time_small, met on the schematic: 16.46 ns (at most 50) at ff_hot vdd=1.62 vddpix=3.0 sample 2; 2 values from 15.36 to 16.46
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1652131 LSB (at most 0.5) at ff_hot vdd=1.62 vddpix=3.0 sample 2; 2 values from 0.050765 to 0.16521
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 513.7816 uV (at most 700) at ff_hot vdd=1.62 vddpix=3.0
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.53 mV (at least -5, at most 5) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from -0.53 to -0.527; startup_clocks, met on the schematic: 34 (at most 40) at ff_hot vdd=1.62 vddpix=3.0 sample 1; 2 values from 34 to 34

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
     - full_well_ratio, met on the schematic: 18.7557 (at least 10) at ff_hot temp=-20.0; gain_ratio, met on the schematic: 36.76387 (at least 16) at ff_hot temp=-20.0
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.91292 uA (at least 1) at ff_hot temp=-20.0; bias_ok_low, missed on the schematic: 0 (at least 1) at ff_hot temp=-20.0; bias_ok_high, met on the schematic: 1 (at least 0.9) at ff_hot temp=-20.0; bias_ok_rise, met on the schematic: 63.86918 us (at most 100) at ff_hot temp=-20.0
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 83.97465 deg (at least 55) at ff_hot temp=-20.0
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
     - decision, met on the schematic: 1 (at least 1) at ff_hot temp=-20.0 sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 20.58 ns (at most 50) at ff_hot temp=-20.0 sample 2; 2 values from 18.93 to 20.58; decision_time_small, met on the schematic: 20.58 ns (at most 50) at ff_hot temp=-20.0 sample 2; 2 values from 18.93 to 20.58
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.2423806 LSB (at most 0.5) at ff_hot temp=-20.0 sample 2; 2 values from 0.075233 to 0.24238
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 454.8041 uV (at most 700) at ff_hot temp=-20.0
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.356 mV (at least -5, at most 5) at ff_hot temp=-20.0 sample 2; 2 values from -0.356 to 0.005; startup_clocks, met on the schematic: 34 (at most 40) at ff_hot temp=-20.0 sample 1; 2 values from 34 to 34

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
     - full_well_ratio, met on the schematic: 12.09284 (at least 10) at ss_passives_low; gain_ratio, met on the schematic: 30.17213 (at least 16) at ss_passives_low
   * - ``bias_startup``
     - bias and column source
     - bias_startup, not measured: 1 of 1 runs gave no value: at ss_passives_low, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_passives/bias_startup/run/spec/bias_startup/ss_passives_low/post.log; bias_ok_low, not measured: 1 of 1 runs gave no value: at ss_passives_low, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_passives/bias_startup/run/spec/bias_startup/ss_passives_low/post.log; bias_ok_high, not measured: 1 of 1 runs gave no value: at ss_passives_low, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_passives/bias_startup/run/spec/bias_startup/ss_passives_low/post.log; bias_ok_rise, not measured: 1 of 1 runs gave no value: at ss_passives_low, the post of bench bias_startup exited with 1: "error "$path: bias_ok ends below 90% of vdda""; see build/crossings/slow_passives/bias_startup/run/spec/bias_startup/ss_passives_low/post.log
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 93.33744 deg (at least 55) at ss_passives_low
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
     - decision, met on the schematic: 1 (at least 1) at ss_passives_low sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 22.74 ns (at most 50) at ss_passives_low sample 2; 2 values from 21.58 to 22.74; decision_time_small, met on the schematic: 22.74 ns (at most 50) at ss_passives_low sample 2; 2 values from 21.58 to 22.74
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1675294 LSB (at most 0.5) at ss_passives_low sample 2; 2 values from 0.055295 to 0.16753
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 429.5094 uV (at most 700) at ss_passives_low
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, not measured: 2 of 2 runs gave no value: at ss_passives_low sample 1, the command of bench startup_cal exited with 1: ok_us = failed; see build/crossings/slow_passives/startup_cal/run/spec/startup_cal/ss_passives_low_sample_1/command.log; startup_clocks, not measured: 2 of 2 runs gave no value: at ss_passives_low sample 1, the command of bench startup_cal exited with 1: ok_us = failed; see build/crossings/slow_passives/startup_cal/run/spec/startup_cal/ss_passives_low_sample_1/command.log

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
     - full_well_ratio, met on the schematic: 34.17131 (at least 10) at ff_passives_high; gain_ratio, met on the schematic: 46.67561 (at least 16) at ff_passives_high
   * - ``bias_startup``
     - bias and column source
     - bias_startup, met on the schematic: 3.91517 uA (at least 1) at ff_passives_high; bias_ok_low, missed on the schematic: 0 (at least 1) at ff_passives_high; bias_ok_high, met on the schematic: 0.9999996 (at least 0.9) at ff_passives_high; bias_ok_rise, met on the schematic: 90.96605 us (at most 100) at ff_passives_high
   * - ``ota_loop``
     - stage OTA
     - ota_stability, met on the schematic: 85.29342 deg (at least 55) at ff_passives_high
   * - ``sampler``
     - sampler
     - hold_at_full_scale, met on the schematic: 0.0386434 mV (at most 1) at ff_passives_high
   * - ``buffer_step``
     - buffer
     - buffer_settling, met on the schematic: 416.1968 ns (at most 1000) at ff_passives_high
   * - ``buffer_loop``
     - buffer
     - buffer_stability, met on the schematic: 73.12254 deg (at least 55) at ff_passives_high
   * - ``decision``
     - comparator
     - decision, met on the schematic: 1 (at least 1) at ff_passives_high sample 1; 2 values from 1 to 1; decision_time, met on the schematic: 23.88 ns (at most 50) at ff_passives_high sample 2; 2 values from 21.35 to 23.88; decision_time_small, met on the schematic: 23.88 ns (at most 50) at ff_passives_high sample 2; 2 values from 21.35 to 23.88
   * - ``trim_dac``
     - trim array
     - trim_matching, met on the schematic: 0.1925635 LSB (at most 0.5) at ff_passives_high sample 2; 2 values from 0.059797 to 0.19256
   * - ``read_noise``
     - column noise
     - read_noise, met on the schematic: 481.2431 uV (at most 700) at ff_passives_high
   * - ``startup_cal``
     - whole circuit, VDDA first
     - startup_error, met on the schematic: -0.369 mV (at least -5, at most 5) at ff_passives_high sample 2; 2 values from -0.369 to 0.17; startup_clocks, met on the schematic: 34 (at most 40) at ff_passives_high sample 2; 2 values from 33 to 34

