Design review
=============

The plan was reviewed twice before design work, by readers who had only the specification and the plan and who worked concrete cases through it. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows 1 to 8 come from the first review, whose fixes were in the plan before any circuit was drawn. Rows 9 to 12 come from the second review. Rows 13 to 21 come from a reading of the first cut's netlists, waveforms and sign-off run, and of the plans for the drawn core and the model. Rows 25 to 32 come from the review of the drawn core, the model and the logic, and from the review of the work that followed it; row 29 was found while that work was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 16 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The reference was held on C_S three clocks after RST fell. At 37 nA the photodiode reached the barrier 0.15 us after RST fell, C_S stored the barrier level, and the brightest light read as dark.
     - Breaks the row cycle at every corner
     - AZ opens at clock 5 while RST still holds the photodiode, and RST falls at clock 6. Reset kTC and the RST feedthrough stay in the reading as noise and a fixed offset.
     - ``row_cycle`` runs a row at ten times saturation, held by the rows ``saturation_select`` and ``saturation_full_scale``, and a dim row after it, held by ``dim_after_saturation``
   * - 2
     - A soft reset left the photodiode 37 to 73 mV above C_OF by an amount that depended on the light and on the previous row.
     - Drifts the low-gain dark level by about 3% of full scale
     - Hard reset of the photodiode and C_OF to ``vrst`` through RST and a fully open OVF.
     - ``row_cycle`` compares the dark readings after a saturating row with those after a dark row (rows ``high_dark_after_saturation`` and ``low_dark_after_saturation``) and prints ``column_slope``
   * - 3
     - With one analog output the selected output fell by 0.27 V at the switch-over.
     - Breaks the monotonic response
     - C_O lifts the low-gain reading to start just above V_THR, so the output is a rising knee.
     - ``row_cycle`` bisects the switch-over current in place and runs rows a tenth below and above it (rows ``switch_rise`` and ``switch_select``)
   * - 4
     - The low-gain sample integrated 0.9 us longer than the high-gain one, and its full well was taken where the OTA clipped near 1.45 V, past the buffer's range.
     - Overstates the full-well ratio and the dynamic range
     - HL closes for 0.4 us only. Both full wells are taken at ``out``, the low-gain one where ``out`` reaches 0.90 V. Past full scale the output compresses and never folds.
     - ``full_well`` prints both wells at ``out``, and ``row_cycle`` prints the saturating reading
   * - 5
     - At ss_cold a transmission gate of standard devices needs 1.83 V against 1.62 V, so a 1 pF hold stalls 23 to 240 mV short between 0.8 and 1.1 V.
     - Compresses the top of the low-gain range at ss_cold
     - HH, HL, AZ, the C_O switches and the mux are LVT transmission gates.
     - ``sampler`` holds 0.90 V from below and from above at every corner, ss_cold among them (row ``hold_at_full_scale``)
   * - 6
     - Every VDDA bias current comes from the VDDPIX bias. With VDDA first and VDDPIX 10 us late, a start-up search sees no trim current and leaves about 32 mV of error.
     - Defeats the trimmed threshold in an allowed supply order
     - The bias block gives ``bias_ok``, and the calibration waits for it and a settle count.
     - ``startup_cal`` runs the whole circuit with VDDA first and VDDPIX 10 us late, the logic's search on the extracted comparator from the bias block's own ``bias_ok``, and prints the code and the threshold error at tt, ss_cold and ff_hot with two mismatch samples each (rows ``startup_error`` and ``startup_clocks``). At two crossings ``bias_ok`` comes late or never and the case gives no code (``signoff/pending``, ``crossing-startup``)
   * - 7
     - The keep-or-clear search truncates, so its residual was 0 to +2.6 mV, and the step grows to 3.2 mV at ss_cold.
     - About 0.2 mV of margin on the trimmed threshold
     - A spare unit offsets the search by half a step so that it rounds, and the step is sized for at most 2.5 mV at ss_cold.
     - ``trim`` prints ``step_mv`` with the trimmed error at every corner (row ``trim_step``)
   * - 8
     - The noise plan left out the pixel noise in both samples and kT/C_F when AZ opens.
     - Reads the noise low
     - The estimate adds each sampled contribution in power.
     - ``read_noise`` prints ``column_uv``, ``autozero_uv``, ``hold_uv`` and ``buffer_uv``
   * - 9
     - ``full_well`` read both wells through the live gain mux. With C_OF of 200 fF and a 0.65 V barrier swing the true ratio is 8.7, but ``gain`` flips the mux at V_THR and the bench would report a ratio above 20.
     - Passes the binding full-well row on a failing design
     - The high-gain knee is found in a second row, after a dark row has set ``gain`` to 0, with ``hh`` closed and the comparator idle, so ``gain`` stays 0 through the knee. The low-gain well is found in the normal row cycle with ``ovf`` at ``vovb`` during integration.
     - ``full_well`` as built, which also fails its run when ``gain`` turned 1 during the knee row
   * - 10
     - The calibration logic had no path to fire the comparator, since ``cmp`` belongs to the timing generator, which pulses it once a row. The search would read one stale decision and end near code 0 or 31.
     - Leaves the threshold up to about 30 mV off
     - The timing generator's ``cmp`` passes through the calibration logic, which substitutes its own strobe while ``cal`` is high. Both signals are in the port table of the calibration logic.
     - ``cal_logic`` (a ``cmp_in`` pulse during the search and after it), the planted fault ``strobe_not_substituted``, and ``row_cycle``, whose strobes reach the comparator through the logic
   * - 11
     - The sense of the trim code, the spare unit and the decision were undefined, and no bench joined the logic's search to the transistor comparator, so opposite senses in the logic and the DAC would pass every row.
     - Leaves the threshold about 38 mV off on silicon
     - The senses are defined in the port table: a higher code raises the threshold, ``spare`` high lowers it by half a step, ``gain`` is 1 when the input is above the threshold, and the search ends with ``spare`` low. The replay of the logic's decisions against the transistor comparator comes with the logic.
     - ``cal_replay`` runs the logic's search on the transistor comparator through d_cosim at every corner with five mismatch samples (rows ``replay_error`` and ``replay_clocks``)
   * - 12
     - ``bias_ok`` would come from the VDDPIX bias into 1.8 V standard cells, which puts about twice the rated voltage on their gate oxide and drives an unpowered cell when VDDPIX rises first.
     - Damages the calibration logic
     - ``bias_ok`` is a VDDA-level output made by a thick-oxide level shifter that stays low until both supplies are up, and ``bias_startup`` checks its high level.
     - The level shifter's pull-down is a thick nfet driven from VDDPIX, and only VDDA reaches the gates of its 1.8 V pull-up and inverter. ``bias_startup`` checks the high level against vdda and that ``bias_ok`` stays low until both supplies are in range, for both supply orders and ramps of 1 us, 10 us and 1 ms (rows ``bias_ok_low``, ``bias_ok_high`` and ``bias_ok_rise``); five crossings miss (``signoff/pending``, ``crossing-bias-ok``)
   * - 13
     - At ff_hot in the column, with the stage output 11 mV below V_THR at the strobe, both StrongARM outputs stayed near 0.75 V for the whole strobe and ``gain`` kept the previous row's value.
     - A saturation decision that is not made reads the wrong gain near the switch-over
     - The balanced latch was held by gear integration at a 5 ns step, which damps its regeneration, and ``row_cycle`` now integrates with the trapezoidal method. The same case showed two faults of the circuit: the strobe's kick on C_HH moved the threshold in the column by up to 14 mV, which 50 kOhm and 400 fF in front of each gate now keep common mode, and the spare unit's switch clamped the winning output at ff_hot, which a well on vdda mends.
     - ``decision`` fires the comparator on its real neighbours at 0.1 to 30 mV either side of its threshold at every corner, with mismatch samples (rows ``decision``, ``decision_time`` and ``decision_time_small``)
   * - 14
     - The trim bench fed the comparator through 1 kOhm with no load, while in the column the input sits on the OTA output with C_HH and the reference on its own network, and up to 1 mV of difference from kickback was seen.
     - The locked trimmed-threshold rows judged a threshold that the column does not have
     - ``trim`` searches and measures on the real sources.
     - ``trim`` at every corner with 20 mismatch samples
   * - 15
     - ``row_cycle`` took its dim, mid and saturating currents from the full wells at tt at every corner, so at ss_cold the dim row was 3.5% of that corner's high-gain well and at ff_hot the saturating row 171% of its low-gain well.
     - The row cycle at the corners was not the one the specification defines
     - ``row_cycle`` runs ``full_well``'s deck at its own corner first and sets the three currents from those wells.
     - ``row_cycle`` prints ``high_well_fc`` and ``low_well_fc`` with its rows at every corner
   * - 16
     - The read noise was 620 uV at ff_hot and 673 uV at ff with both supplies low, against 700 uV.
     - 4% of margin at a crossing
     - The bench first read the noise low (the OTA railed at its operating point, the auto-zero phase was read at the wrong node, and the resistors and bias outputs were not counted). On the corrected bench, a filter on the column source's bias, stage capacitors a quarter larger, a 1.5 pF C_HH and longer OTA sinks bring it to 528 uV or less at every corner and crossing.
     - ``read_noise`` at every corner in CI, and at the crossings in ``make crossings``
   * - 17
     - The supply current is 36 uA at ss_cold, 49 uA at tt and 70 uA at ff_hot, because the beta multiplier's current follows the resistor and the mobility.
     - Met where the specification bounds it (tt)
     - None. The datasheet gives the spread.
     - ``row_cycle`` prints ``supply_ua`` at every corner
   * - 18
     - Once the core is extracted, ``read_noise`` would lose the device names that its probes and its device groups use, and error at every corner.
     - Breaks a met row
     - ``read_noise`` builds the core from the schematics of the pixel, comparator and trim array, and benches on the extracted core probe only nets that it has.
     - ``read_noise`` at every corner in CI with the core drawn
   * - 19
     - A planted circuit fault that patched only the schematic of a drawn block would move no figure, and C_OF at a tenth gave no low-gain well in ``full_well``'s 12 to 28 nA ladder, so the bench crashed.
     - The circuit faults would not be caught
     - A fault in the core patches both the schematic and ``layout/core.tcl``, and the ladder spans a tenth to twice the design well.
     - The faults of ``signoff/core.toml`` and ``signoff/column.toml``
   * - 20
     - The calibration logic passes ``cmp`` through and holds the trim code, yet ``row_cycle`` drives both from bench sources, so a pass-through that moved the strobe a clock later would go unseen.
     - The whole circuit with its logic is never run
     - ``row_cycle`` runs with the logic's RTL in the loop through d_cosim. Its search runs on the transistor comparator in the settling row, and the timing generator's strobe reaches the comparator through the logic for every later row.
     - ``row_cycle`` at every corner in CI, which prints the code the logic left
   * - 21
     - A dynamic range taken over the read noise alone leaves out the photodiode's reset kTC, which this row cycle does not cancel, and would read about 3 dB high.
     - Overstates a headline figure
     - The noise floor adds reset kTC in power to the read noise.
     - ``model`` adds the photodiode's reset kTC, from the C_PD of its block runs, to the read noise of ``read_noise.sp`` in power (figure ``dynamic_range_db``, a stretch row)
   * - 22
     - On the extracted core the longest decision was 52.8 ns at ss_cold, over the project's own 50 ns, because the winning latch output reaches 90% of vdda only as the tail charges its integrating node, which the wiring along the trim array makes 83 fF larger.
     - A missed row of the comparator on the drawn core
     - A weak PMOS pull-up on each latch output, gated by that output's own inverter, completes the winner once the latch has resolved. The threshold moved by 0.08 mV on the same sample.
     - ``decision`` at every corner with 5 mismatch samples on the extracted core
   * - 23
     - The dark reading was 46 mV higher on the extracted core than on the schematic, because rst and ovf left their gates over the pd strip and coupled 0.22 fF and 0.18 fF onto the photodiode. The falling edge of RST comes after the reset level is held and is not cancelled.
     - 30% of the high-gain range below V_THR lost at tt
     - RST and OVF are contacted below the row only, and their lines leave downward on metal3.
     - ``row_cycle`` prints the dark reading on the extracted core at every corner
   * - 24
     - At the default ``reltol`` one time step of ``row_cycle`` crossed the latch's regeneration and landed on the wrong state with 70 mV of input, and the switch-over bisection ran on such decisions.
     - A bench figure made by the simulator rather than the circuit
     - ``row_cycle`` runs at ``reltol`` 1e-4, which gave the switch-over current of 1e-5 and of a 1 ns step.
     - ``row_cycle`` at every corner in CI
   * - 25
     - ``gain`` sat in a NAND SR latch that followed the latch outputs through the comparator's reset, and in ``row_cycle`` at ff_hot with a 5 ns step the losing output's rise at the reset cleared the flag of a saturating row.
     - A row's gain can flip on an unrelated change of the circuit or of the simulator
     - Each latch output reaches the SR latch through a NAND with ``cmp``, so the flag is written only while the strobe is high and is closed one inverter ahead of the reset. A flip-flop on the strobe's falling edge would set the flag after HH opens.
     - ``gain_latch`` at every corner on the extracted core, five strobes of both signs at step limits of 5, 2 and 0.5 ns (row ``gain_latch``), and ``decision`` for the comparator's own rows
   * - 26
     - The supply detectors of ``bias_ok`` took their thresholds from MOS thresholds, which spread by 160 mV on VDDA over process and temperature. At ss, -20 C with the passives low they tripped at 3.071 V and 1.629 V, above both ranges, so ``bias_ok`` never rose and the start-up search never ran; at ss, 85 C with low supplies it rose 1.5 ms late. A window of 1.45 to 1.60 V on VDDA would also have let a slow ramp at ss_cold cross it more than 100 us before 1.62 V.
     - The column does not work at an allowed operating point
     - Both thresholds come from a bandgap of the vertical PNP on VDDPIX with its own start-up, through comparators with hysteresis, and the delay from a capacitor charged by the bandgap's current, so that neither follows the MOS thresholds or the bias current.
     - ``bias_reference`` at every corner: the rising thresholds (rows ``vddpix_threshold``, 2.85 to 2.95 V, and ``vdda_threshold``, 1.55 to 1.60 V) with their delays, and the reference's start-up in both supply orders (row ``reference_start``); ``bias_startup`` and ``startup_cal`` at every crossing of ``make crossings``
   * - 27
     - AZ opened at clock 5 while RST held the photodiode, so the photodiode's reset kTC (about 44 electrons) and RST's feedthrough stayed in every high-gain reading. The feedthrough lifted the dark reading 67 mV above ``vrefs`` on the extracted core.
     - Halves the noise budget and wastes a quarter of the high-gain range
     - C_S holds the column at clock 8, two clocks after RST opens and once the column has settled, so the high-gain reading subtracts the photodiode's own reset level. V_THR moves to 0.60 V with the dark level.
     - ``reset_sample`` at every corner on the extracted core: a 0.25 fC step drawn from the photodiode 10 ns after RST opens (row ``reset_step_rejection``, at most a tenth of its step on the photodiode) and the dark reading at ``out`` (row ``dark_offset``, within 20 mV of ``vrefs``)
   * - 28
     - With the reference held after RST opens, the photodiode discharges before it is held. At ff_hot the mid row lost enough in one clock to read below V_THR at high gain, and brighter light reads dark (black sun). Moving V_THR with the dark level would also have folded the knee, since the low-gain start dropped by the feedthrough.
     - Breaks the monotonic output and the gain selection at every corner
     - A replica of the pixel's follower and row select clamps the column line while the reference is held, at a gate level of 1.16 V, the barrier ``vovb`` is 1.50 V, and C_O steps from V_THR to vss with 0.23 pF, so that the low-gain start sits about 20 mV above V_THR.
     - ``reset_sample`` at every corner: the mid and saturating currents and 100 and 1000 times the low-gain well read low gain (row ``black_sun_select``) and the last two read full scale (row ``black_sun_full_scale``); ``row_cycle``'s ``switch_rise``, ``gain_select`` and ``saturation_select``
   * - 29
     - With one reference held after RST opens, the photocharge collected before it sits on the photodiode alone and is weighed by 1 / C_PD in the low-gain reading instead of 1 / (C_PD + C_OF). The mid row read 0.634 V against 0.624 V at dark, and ``full_well``'s ladder never reached full scale.
     - The low-gain reading is lost, with it the full-well ratio and the model's agreement
     - A second input capacitor C_L holds the column while RST still holds the photodiode, floats through the high-gain sample, and returns to the column for the low-gain sample after the stage has been reset between the samples.
     - ``reset_sample`` reads the mid and saturating rows on low gain at every corner; ``full_well``, ``row_cycle`` and ``model`` at every corner
   * - 30
     - The clean-clone run of CI took about 34 minutes on 8 cores against the 30-minute aim, bound by compute: the trim search's threshold sweeps, the decision bench, the row cycle's full-well run and the start-up case that ran on after its figure.
     - The next work could not fit
     - Thresholds by bisection with fewer trials, runs ended once their figure is taken, the full wells on one column at a 20 ns step, ``bias_startup`` case by case, and the longest benches first in ``signoff/column.toml``.
     - The time that ``.ci/run`` prints on a clean clone
   * - 31
     - On a clean clone ``make sim``, the first command of the README, stopped on every row with "there is no file build/layout/core.gds", because ``row_cycle`` simulates the extracted core and only ``make test`` drew it; ``make model`` had the same gap.
     - The IP's main job does not run on a fresh machine
     - ``make sim``, ``make model`` and ``make crossings`` draw the core first.
     - ``make sim`` on a clean clone with an empty HOME
   * - 32
     - A code searched at one temperature extreme and held at the other leaves the threshold beyond 5 mV.
     - Misleads a user
     - README and datasheet: search again after a large temperature change.
     - None; no bench holds a code across temperature.
