wardlightcolumn datasheet
=========================

wardlightcolumn is one column of a wide-dynamic-range image sensor on the SkyWater SKY130 kit (sky130A). A 3T pixel stores the charge beyond its photodiode's swing in a lateral overflow capacitor C_OF of 14 x 14 um, and the column reads each row at two gains. The high-gain reading comes from the photodiode alone, the low-gain reading from the photodiode after it has shared its charge with C_OF. A StrongARM comparator with a 5-bit current trim selects one of them per row, and a two-stage Miller buffer drives the selected reading into 2 pF.

Every figure below names its run and its netlist. Run S8 is `.ci/run` on a clean clone of commit 95b695c (2026-12-26). In S8 the core (pixel, comparator, trim array) was simulated from its extracted layout, and every other block from its schematic. The calibration logic ran from its RTL, inside ngspice through d_cosim in the row cycle. A figure marked *schematic* comes from a block that is not drawn, or from the read noise, which is defined on the schematic. A figure marked *model* comes from the real-number SystemVerilog model, whose parameters the ``model`` bench takes from block simulations at the same corner.

Operation
---------

One row takes 100 clocks of 10 MHz. The photodiode and C_OF are reset to 1.5 V. While RST still holds the photodiode, a second input capacitor C_L holds the reset level for the low-gain reading. RST opens at clock 6, and at clock 8 the stage's sampling capacitor holds the level after RST opened, so the high-gain reading is free of the photodiode's reset kTC and RST's feedthrough, while a clamp on the column line keeps that reference near the reset level in very bright light. The photodiode integrates with OVF at the barrier level of 1.50 V, and charge beyond the barrier spills into C_OF. The comparator decides on the high-gain reading against V_THR = 0.60 V at clock 53, the high-gain reading is held at clock 56, OVF then opens fully, the stage is reset, and the low-gain reading against C_L's reset level is held at clock 68, lifted by the offset capacitor to start just above V_THR. The output is valid from clock 78 to clock 44 of the next row. The README lists the clock of each phase and the column's ports.

.. list-table:: Ports
   :header-rows: 1
   :widths: 18 12 10 60

   * - Port
     - Domain
     - Direction
     - Use
   * - vddpix, vdda, vss
     - supply
     -
     - 3.0 to 3.6 V, 1.62 to 1.98 V, ground
   * - rst, sel, ovf
     - VDDPIX
     - in
     - row lines, 0 or VDDPIX (ovf 1.50 V during integration)
   * - vrst
     - VDDPIX
     - in
     - reset level, 1.5 V
   * - clamp
     - VDDPIX
     - in
     - column clamp against black sun, 1.16 V from clock 0 to 9
   * - az, hh, hl, lgo, lr, cmp
     - VDDA
     - in
     - column phases and the comparator's strobe
   * - cal, trim[4:0], spare
     - VDDA
     - in
     - calibration input switch, trim code (offset binary), half-step unit
   * - vrefs, vthr
     - VDDA
     - in
     - dark level 0.40 V, threshold 0.60 V
   * - out
     - VDDA
     - out
     - selected reading, 0.40 V dark to 0.90 V full scale
   * - gain
     - VDDA
     - out
     - 1 when the low-gain reading is selected
   * - bias_ok
     - VDDA
     - out
     - 1 once both supplies are in range and the bias has settled, for the calibration logic

Electrical characteristics
--------------------------

Minimum and maximum are over tt, ss_cold (ss, -20 C, 1.62 V and 3.0 V) and ff_hot (ff, 85 C, 1.98 V and 3.6 V), and over the fixed-seed mismatch samples where a row has them (20 a corner for the trim rows, 5 for the decision and replay rows, 2 for the start-up rows). Typical is tt, or the median of its samples.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source (S8)
   * - High-gain full well
     - 5.4
     - 8.3
     - 11.3
     - fC
     - extracted
   * - Low-gain full well
     - 113
     - 130
     - 152
     - fC
     - extracted
   * - Full-well ratio (specification: at least 10)
     - 13.5
     - 15.7
     - 21.0
     - 
     - extracted
   * - Conversion gain ratio (stretch: at least 16)
     - 32.8
     - 32.9
     - 34.0
     - 
     - extracted
   * - Dark reading at out, less vrefs (project: within 20 mV)
     - 3.1
     - 3.1
     - 7.4
     - mV
     - extracted
   * - Smallest rise dim to mid to saturating (at least 10 mV)
     - 271.3
     - 273.2
     - 273.2
     - mV
     - extracted
   * - Output at ten times saturation above 0.90 V
     - 241
     - 535
     - 768
     - mV
     - extracted
   * - Rise across the switch-over, between rows at 0.9 and 1.1 times the switch-over current (project: at least 0)
     - 43.8
     - 46.1
     - 46.1
     - mV
     - extracted
   * - Move of the high-gain reading over a charge step on the photodiode after RST opens (project: within 0.1)
     - 0.019
     - 0.019
     - 0.040
     - 
     - extracted
   * - Output at 100 and 1000 times the low-gain well above 0.90 V, low gain selected
     - 255
     - 535
     - 731
     - mV
     - extracted
   * - Read noise at high gain, reset kTC excluded, estimate from .noise (at most 700 uV)
     - 385
     - 430
     - 480
     - uV
     - schematic
   * - Supply current, both supplies (at most 60 uA at tt)
     - 36.9
     - 50.4
     - 71.0
     - uA
     - extracted
   * - Comparator threshold error after trim, searched at the same corner (within 5 mV)
     - -3.10
     - -0.41
     - 0.62
     - mV
     - extracted
   * - Comparator threshold error before trim (stretch, within 5 mV)
     - -28.6
     - 0.2
     - 19.0
     - mV
     - extracted
   * - Trim step (project: at most 2.5 mV)
     - 1.18
     - 1.71
     - 2.16
     - mV
     - extracted
   * - Trim DNL (at most 0.5 LSB)
     - 0.02
     - 0.09
     - 0.23
     - LSB
     - extracted
   * - Decision time, strobe to resolved latch (project: at most 50 ns)
     - 16.8
     - 23.6
     - 37.3
     - ns
     - extracted
   * - Threshold error after the logic's search on the transistors (project: within 5 mV)
     - -1.81
     - -0.79
     - 1.04
     - mV
     - extracted, RTL
   * - Clocks from bias_ok to the held code (at most 40)
     - 35
     - 35
     - 35
     - 
     - RTL
   * - Threshold error after a start-up with VDDA first, the search from the bias block's bias_ok (project: within 5 mV)
     - -1.80
     - -0.81
     - -0.10
     - mV
     - extracted, RTL
   * - Clocks from bias_ok to the held code at that start-up (at most 40)
     - 34
     - 34
     - 34
     - 
     - extracted, RTL
   * - Model against transistors over the sweep (at most 2% of full scale)
     - 0.73
     - 0.73
     - 1.06
     - %
     - model
   * - Dynamic range, read noise and the reset kTC left (stretch: at least 86 dB)
     - 85.1
     - 86.4
     - 87.9
     - dB
     - model
   * - Routed logic: setup and hold slack, slow and fast with 5% derate
     - 0.243
     -
     - 9.315
     - ns
     - routed logic
   * - Hold error at 0.90 V (project: at most 1 mV)
     - 0.05
     - 0.22
     - 0.28
     - mV
     - schematic
   * - Buffer settling to 0.1%, 0.5 V into 2 pF (at most 1000 ns)
     - 312
     - 356
     - 497
     - ns
     - schematic
   * - Buffer phase margin (at least 55 deg)
     - 65.4
     - 69.2
     - 73.1
     - deg
     - schematic
   * - Stage OTA phase margin (at least 55 deg)
     - 73.7
     - 77.8
     - 80.8
     - deg
     - schematic
   * - Column current after start-up (at least 1 uA)
     - 2.96
     - 3.99
     - 5.55
     - uA
     - schematic
   * - Rising VDDPIX threshold of bias_ok (project: 2.85 to 2.95 V)
     - 2.896
     - 2.903
     - 2.903
     - V
     - schematic
   * - Rising VDDA threshold of bias_ok (project: 1.55 to 1.60 V)
     - 1.568
     - 1.576
     - 1.576
     - V
     - schematic
   * - Start-up of the bandgap from zero, both supply orders (project: at most 25 us)
     - 15.1
     - 16.5
     - 18.4
     - us
     - schematic
   * - bias_ok rise after both supplies are in range and the bias has settled (project: at most 100 us)
     - 50.2
     - 60.2
     - 70.4
     - us
     - schematic
   * - bias_ok high level over vdda (project: at least 0.9)
     - 1.00
     - 1.00
     - 1.00
     - 
     - schematic

The supply current follows the bias block's beta multiplier, so it is 36.9 uA at ss_cold and 71.0 uA at ff_hot. The specification bounds it at tt only. The 37 clocks of the logic are for a reset released with ``bias_ok`` already high; from ``bias_ok`` the code is held after 35. The trimmed threshold holds near the temperature of the search. A search at one end of the temperature range leaves the threshold outside 5 mV at the other end, so the logic must be reset to search again after a large change of temperature.

Curves
------

.. figure:: transfer_model.png

   Selected output against photocurrent at each corner, from the ``model`` bench in S8: points from the transistor column, lines from the real-number model with its parameters from the block runs at the same corner.

.. figure:: row_cycle.png

   The whole run of ``row_cycle`` at tt in S8. The calibration logic trims the comparator in the first row (its strobes on ``cmp``), then every row is strobed by the timing generator through the logic, and ``gain`` selects the low-gain reading for the mid, saturating and brighter rows.

.. figure:: startup.png

   The start-up case of ``startup_cal`` in S8 at each corner, first mismatch sample: VDDA ramps first and VDDPIX 10 us later (shown at tt), ``bias_ok`` rises once both supplies are in range and the bias has settled, and ``cal`` (lifted by 2.4 V) is high while the logic trims the comparator.

.. figure:: transfer_transistors.png

   Reading at out against the charge collected in one integration, from ``full_well`` in S8. The lines are the high-gain trace of a row whose comparator is held at high gain, and the points are the low-gain ladder. The high-gain trace flattens at the barrier, at 8.3 fC at tt.

.. figure:: trim_transfer.png

   Steered trim current against code for the 20 mismatch samples at tt, in LSB of each sample's own end points, from ``trim_dac`` in S8.

.. figure:: layout_core.png

   The drawn core: pixel in its rings on the left, comparator in the middle, trim array on the right, 232 x 63 um.

Not met or not built
--------------------

The dynamic range, a stretch row, is 85.1 dB at ff_hot against 86 dB, and 86.4 and 87.9 dB at tt and ss_cold: the reference after RST leaves 2 to 4% of the photodiode's reset kTC, and the noise floor of about 39 electrons is the read noise, three quarters of it in power from the buffer. ``make crossings`` at commit e32abfb, whose circuits are those of S8, read the low-gain hold error at 1.013 mV at ff, 85 C and both supplies low against the project's own 1 mV, and met every other row at every crossing, ``bias_ok`` and the start-up case among them. The untrimmed threshold, a stretch row, spreads from -28.6 to 19.0 mV. ``signoff/pending`` lists each of them.
