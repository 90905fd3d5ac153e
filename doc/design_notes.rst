Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix. The figures come from the runs made while designing, either ``signoff sim signoff/column.toml BENCH`` at one corner or scratch decks of one block, all on the schematic. The sign-off figures are in the README.

Pixel and bias
--------------

Column too high at dark
   With a 1/0.5 um native follower the column sat at 1.52 V, because the native device's V_GS at 4 uA is slightly negative, and SEL could no longer pass it. A 0.6/0.6 um follower puts the column at 1.21 to 1.27 V. The level moves steeply between L = 0.5 and 0.6 um.

Barrier too close to the reset level
   With ``vovb`` at 1.9 V the photodiode swing to the barrier was only 0.38 V at tt. At 1.75 V the swing was about 0.50 V at tt, but at ff_hot the high-gain reading clipped at 0.636 V, below V_THR, so rows between about 0.6 and 1.4 nA read a flat 0.636 V on high gain and the switch-over moved to 1.4 nA. A barrier level of 1.65 V put the high-gain full well at 5.9 fC at tt, 8.5 fC at ss_cold and 3.6 fC at ff_hot, and the clip above V_THR at every corner. The barrier's V_T does not follow the hard reset, so the full-well ratio falls lowest at ss_cold. The barrier is now 1.50 V, for the margin that the column clamp needs (see "Column clamp against the dark reference").

Start-up branch drew too much
   One 0.42/20 um pull-up drew 1.6 uA. Four in series drew 0.39 uA (the kit's models stop at L = 20 um). With the bias_ok circuit the block drew 3.05 uA of its own at tt against its 3 uA, so the branch has six in series, which draw 0.26 uA and bring the block to 2.92 uA, 2.89 uA of it from VDDPIX (scratch deck of the bias block at its operating point).

Comparator and trim bias currents low
   Quarter-width mirror outputs gave 0.229 uA instead of 0.25 uA through the narrow-width effect. The outputs for ``ib_cmp`` and ``ib_trim`` are full-width devices four times longer.

Bias noise on the column line
   In ``signoff sim signoff/column.toml read_noise --corner tt`` the bias diode of ``vbn`` gave 158 uV of the 245 uV on the column line and the bias resistor 83 uV, because the column sink mirrors ``vbn`` four times over the whole bandwidth of the bias. A 460 kOhm res_high_po and a 3.9 pF MIM in the column source filter the sink's gate near 90 kHz, and with the larger C_S of the stage column_uv fell from 335 to 177 uV at tt. A first filter of 0.93 MOhm and 1.9 pF with the same corner moved the dim row after ten times saturation from -1.0 to -4.1 mV at tt (scratch run of row_cycle's deck), because the sink's gate stepped by 2.5 mV at ss_cold when the column line returned from 0 V, and recovered only over the next row. Twice the capacitance halves the step, and the row reads -1.9 mV at tt and -1.6 mV at ss_cold.

bias_ok thresholds below the ranges
   At ss_cold both supplies ramp to the bottoms of their ranges, 3.0 V and 1.62 V, so a detector can flag them as up only with a threshold below the range, and on a slow ramp it trips while the supply is still below it. bias_ok therefore rises a delay after both detectors and the running bias agree, and the delay must outlast the slow ramp from the threshold to the range. The VDDPIX detector is a stack of six thick nfets on VDDPIX over seven diodes, the VDDA detector eight LVT nfets on half of VDDA, both near their zero-temperature-coefficient bias, so the thresholds move by 2% or less over the corners. The delay ends 1.3 V below VDDPIX and so grows with VDDPIX. A scratch deck of the bias block with slow ramps and a step of VDDA gave:

   =========  ================  ==============  ========
   Corner     VDDPIX threshold  VDDA threshold  Delay
   =========  ================  ==============  ========
   tt         2.898 V           1.540 V         67.8 us
   ss_cold    2.955 V           1.564 V         80.7 us
   ff_hot     2.891 V           1.552 V         52.7 us
   =========  ================  ==============  ========

   A supply that stays between its threshold and its range is taken as up once the delay has run, which ``bias_startup`` with its ramps does not see. The circuit's gates on vbp narrow the noise bandwidth of the bias core, and ``signoff sim signoff/column.toml read_noise --corner tt`` fell from 462 to 454 uV, buffer_uv from 334 to 323 uV.

bias_ok high at 1.1 V of VDDPIX
   In the first logic a pull-up from vbp charged ready, and pfet switches and an inverter on the detector outputs were to hold it off. With VDDA up and VDDPIX ramping over 1 ms at tt, bias_ok rose to 1.8 V while VDDPIX was 1.09 V, because the beta multiplier already runs from 0.95 V and every thick pfet was still below its threshold. Each signal that means not up (pixel_bad, vdda_bad, start and delay_busy) now drives an nfet that holds ready low. pixel_bad and vdda_bad are pulled high by the bias itself, and the nfets' lower threshold wins while VDDPIX is low.

VDDPIX flag from a mirrored current
   A second stage that mirrored the diode stack's current against half of it turned the VDDPIX flag at 2.28 V instead of 2.85 V at tt, because the stack's current rises slowly below its threshold. The stage now takes the voltage of pixel_sense on a pfet gate.

Simulator stalled on the cascode island
   With the LVT stack's drain taken to the VDDPIX side through a cascode gated by VDDA, ``signoff sim signoff/column.toml bias_startup --corner ff_hot`` was stopped after 13 minutes, and one case with VDDA first took 108,491 Newton iterations against 6,770 without that stage (scratch deck of the bias and column source, ff_hot). While VDDPIX was off, VDDA held the cascode on, and the drains formed an island that only subthreshold currents defined. A pull-up for the stack on the VDDA side, a pfet mirror of a vbn sink, cured the iterations but made the VDDA threshold 1.467 V at ss_cold, 1.515 V at tt and 1.640 V at ff_hot, above the range at ff_hot, because the stack is near its zero temperature coefficient only at a current that follows vbp. The cascode gate now comes from VDDA through a thick follower gated by VDDPIX, so it is off while VDDPIX is off, and the threshold is the one of the table above. The bench still makes about twice the iterations during the start-ups and takes about 4.5 minutes at tt and 6.5 at ff_hot, against 44 s for its four cases before.

Half-VDDA tap behind a ramp
   At ss_cold the tap of the LVT divider stood at 0.718 V when a 10 us ramp of VDDA reached 1.62 V and took 35 us more to reach the detector's threshold, because the LVT gates load it towards vss and the divider carries only a few nA there. bias_ok rose 117 us after both supplies were up. An 11 x 11 um MIM from the tap to vdda balances the gate load, and the longest rise at ss_cold fell to 78 us.

Fast ramp read as VDDPIX up
   During a 10 us ramp at ss_cold the VDDPIX flag fell at 1.99 V and rose again only at 2.5 V, because the bias starts there and couples pixel_good up while its sink is still off (scratch deck of the bias block with 1, 10 and 100 us ramps). Without the caps on pixel_sense, pixel_bad and vdda_bad the flag did not rise at all during a 1 us ramp at tt and ff_hot. bias_ok stayed low, since the delay had only begun, but the delay could start early on a ramp of a few tens of us. A 3 x 3 um MIM holds pixel_good to vss, three more hold pixel_sense, pixel_bad and vdda_bad to vddpix, and the flag now falls above the threshold on every ramp at every corner.

bias_ok at the crossings
   The delay follows the bias current and VDDPIX, so it spreads further than the thresholds. ``signoff sim signoff/column.toml bias_startup --corner ss_cold --at vdd=1.98 --at vddpix=3.6 --at temp=-20`` gave a longest rise of 102.4 us, against the project's own 100 us, and the same bench at ff_hot with 1.62 V, 3.0 V and 85 C met every row, with bias_ok 4.4 us after VDDA reached its range on the slow ramp with VDDA second.

   The thresholds themselves come from MOS thresholds, and the three corners of CI pair slow with cold and fast with hot, where process and temperature move them in opposite directions. At the other crossings they add. DC sweeps of the bias block alone (scratch deck of ``build/netlist/bias.spice`` at commit c2de690, VDDPIX swept with VDDA at 1.8 V, VDDA swept with VDDPIX at 3.0 V, the threshold where pixel_bad or vdda_bad falls through 1.5 V) gave:

   =======  ================  ================  ================  =============  =============  =============
   Process  VDDPIX at -20 C   VDDPIX at 27 C    VDDPIX at 85 C    VDDA at -20 C  VDDA at 27 C   VDDA at 85 C
   =======  ================  ================  ================  =============  =============  =============
   ss       2.937 V           2.947 V           2.957 V           1.546 V        1.572 V        1.608 V
   tt       2.867 V           2.885 V           2.909 V           1.491 V        1.519 V        1.558 V
   ff       2.815 V           2.843 V           2.883 V           1.448 V        1.481 V        1.527 V
   =======  ================  ================  ================  =============  =============  =============

   The VDDA threshold spans 160 mV. bias_ok must stay low until a slow ramp has reached 1.62 V, so the delay must outlast the ramp from the threshold to 1.62 V, 87 us at ff and -20 C on the 1 ms ramp to 1.98 V, while at ss and 85 C VDDA at 1.62 V stands only 12 mV above the threshold and vdda_bad settles at 0.34 V, so the detector and the delay crawl. ``make crossings`` at commit eba550c found: at ff, -20 C, bias_ok rose 2.6 us before the supplies were in range on the slow ramps with VDDPIX first (bias_ok_low missed), and at ff, 85 C with the passives high 6.6 us before on the slow ramps with VDDA first; at ss, 85 C with both supplies low, bias_ok rose 1517 us and 1803 us after the supplies in two of the fast ramps and not within 2.5 ms on the slow ramps, and the start-up case gave no code within 200 us; at ss, -20 C with both supplies and the passives low, bias_ok did not rise in any case, since the higher bias current of the low resistors lifts the thresholds to 3.071 V and 1.629 V, above both ranges (the same DC sweeps at that corner), and the start-up case gave no code. A delay that fits every crossing would have to hold within a factor of about 1.15, and the thresholds within about 1% of the range, which needs a reference that does not follow the MOS thresholds, such as a bandgap. None is drawn, and the crossings stand in ``signoff/pending``.

Noise of the supply-good switches
   The first ``make crossings`` after bias_ok was merged stopped ``read_noise`` at ss, -20 C, 1.98 V and 3.6 V: the kit gave nan channel noise for the two thick nfets that sit fully on once the supplies are up, the one that pulls pixel_bad low and the level shifter's pull-down, so every noise summary held a nan. ``read_noise`` fails on such a value unless the device is a switch whose on-resistance the deck has printed, and then it counts the column line's kT/C for it. The deck now prints the on-resistance of both switches too (7.7 kOhm at that crossing). pixel_bad drives only gates of devices that are off, and the level shifter's node only the inverter to bias_ok, so neither reaches the column but through gate capacitance, that figure is an upper bound, and it put the read noise at that crossing at 428 uV (``signoff sim signoff/column.toml read_noise --corner ss_cold --at vdd=1.98 --at vddpix=3.6``). At tt, ss_cold and ff_hot the kit gave both devices finite noise, and the figures were 454, 405 and 508 uV (``signoff sim signoff/column.toml read_noise`` at each corner).

bias_ok from a bandgap
   The MOS-threshold detectors were replaced by a bandgap of the kit's vertical PNP on VDDPIX and three comparators against it. The bandgap is a self-biased loop: a thick pfet mirror degenerated by 1.2 MOhm under each device, a thick nfet pair at L = 20 um with native cascodes on its drains, one emitter under the pair's diode and eight emitters behind R2 under the other device, so that R2 carries VT ln 8 (140 nA at tt). A third mirror output drives R3 = 11 R2 into one emitter, which gives bg, 1.22 V at tt. A pull-up from vbp kicks bg_p low until bg_n rises. Each supply has a res_high_po divider whose tap a pmos-pair comparator compares with bg, so both thresholds are ratios of like resistors times bg. While the supply is flagged low, an nfet shorts the divider's bottom segment, which sets the rising threshold, and once it is flagged up the segment adds the hysteresis. bias_ok follows a delay, in which about an eighth of the bandgap current charges 1.6 pF until a third comparator finds the capacitor at bg. The capacitor's bottom plate sits on its own emitter, so the delay ends at VT ln 4 + I R3 across it and lasts about 4 C (R3 + 0.67 R2), which follows neither VT nor the bias current. The block draws 3.76 uA from VDDPIX and 0.22 uA from VDDA at tt, against 2.89 and 0.03 uA before.

   ``signoff sim signoff/column.toml bias_reference`` with the options below, and ``crossings/passives.toml`` for the passives, gave these thresholds on the slow ramps, the delay to bias_ok after each rising threshold, and the start-up of the reference from VDDPIX at 3.0 V:

   ==========================================  ======  =======  ======  =======  ========  ========  ========
   Corner and options                          VDDPIX  VDDPIX   VDDA    VDDA     Delay     Delay     Start
                                               rising  falling  rising  falling  (VDDPIX)  (VDDA)
   ==========================================  ======  =======  ======  =======  ========  ========  ========
   tt                                          2.903   2.824    1.576   1.536    59.6 us   59.4 us   16.6 us
   ss_cold                                     2.900   2.817    1.568   1.527    70.3 us   69.7 us   18.3 us
   ff_hot                                      2.896   2.821    1.576   1.538    49.3 us   49.2 us   15.0 us
   ss_cold ``--at vdd=1.98 --at vddpix=3.6``   2.900   2.817    1.581   1.539    70.5 us   70.2 us   18.0 us
   ss_cold ``--at temp=85``                    2.905   2.824    1.571   1.530    78.0 us   77.2 us   19.6 us
   ff_hot ``--at vdd=1.62 --at vddpix=3.0``    2.896   2.821    1.566   1.528    49.3 us   49.1 us   15.4 us
   ff_hot ``--at temp=-20``                    2.892   2.816    1.576   1.538    44.6 us   44.6 us   14.3 us
   ss_passives_low (ss, -20 C, low supplies)   2.890   2.814    1.563   1.525    42.0 us   41.9 us   14.1 us
   ff_passives_high (ff, 85 C, high supplies)  2.906   2.824    1.581   1.540    82.4 us   82.2 us   20.1 us
   ==========================================  ======  =======  ======  =======  ========  ========  ========

   Thresholds are in volts. The delay follows the passives and the process more than the temperature, since it is 4 C (R3 + 0.67 R2) and the ratio of the delay stack's current to the bandgap's moves with the pfets. At ss_passives_low a 1 ms ramp takes 37 us from the VDDPIX threshold to 3.0 V and 35 us from the VDDA threshold to 1.62 V, against a delay of 42 us.

Bandgap latched at 16 uA
   With R2 and the eight emitters under the pair's diode-connected device, the block drew 15.8 uA from VDDPIX at tt and bg stood at 3.25 V, because the loop's only stable point with current lay at the top of the mirror. R2 and the eight emitters now sit under the other device of the pair, as the resistor does in the beta multiplier, and the loop settles at 140 nA.

Reference moved with VDDPIX
   Without degeneration, bg moved by 6 mV over the three corners at a fixed VDDPIX but rose by 40 mV per volt of VDDPIX (DC sweeps of the bias block at each corner), because the mirror's output currents grew by about 3% per volt against its diode. Native cascodes that hold the pair's drains level did not change the slope, and a cascoded mirror does not fit the headroom of VBE, a thick nfet and a thick pfet at ss_cold. The VDDA threshold sees bg at the corner's VDDPIX and spread from 1.555 V (ss_cold, 3.0 V) to 1.590 V (ff_hot, 3.6 V). 1.2 MOhm under each mirror device (0.17 V at tt) raises its output resistance about threefold, and bg now rises by 15 mV/V. The delay stack has eight times that resistance under it, so that it still takes about an eighth of the current.

Delay spread with the bandgap current
   A first delay charged the capacitor from a quarter of the bandgap current until it reached bg, which made it C bg / I. The current follows VT and the poly's temperature coefficient, and the delay ran from 49.9 us at ff_hot to 103.1 us at ss_cold, above the 100 us of bias_ok_rise. With the bottom plate on its own emitter the threshold scales with the current, and the delay runs from 49.3 to 70.3 us at the three corners.

Reference dip at the end of the delay
   Long after the delay had ended, the charging stack ran out of headroom as the capacitor neared VDDPIX, and the charge of its gates pulled bg_p and dipped bg by 1.6% at tt and 1.2% at ff_hot (``bias_reference``, start-up with VDDA first, 375 us and 252 us), so the reference's start-up read 380 us. A pfet from the capacitor to vss with its gate on bg now clamps the capacitor about a threshold above bg, the stack stays saturated, and the reference stays within 1% from 15 us on at every corner.

bias_ok high with a starved bandgap
   ``signoff sim signoff/column.toml bias_startup --corner ss_cold`` missed bias_ok_low, since bias_ok rose while VDDPIX was at 1.51 V on the slow ramp with VDDA first. Below about 2.2 V at ss_cold the bandgap lacks headroom and bg sits at 0.5 to 0.8 V, under the VDDPIX tap, so every comparator read its supply as up, and the start-up sense on bg_n had already released. A thick nfet on bg now holds bg_low high, and with it ready low and the delay cleared, until bg passes the nfet's threshold. DC sweeps of the bias block from 1.3 to 2.4 V at ss and ff, -20 and 85 C, kept ready low at every step of 0.1 V. At ff, -20 C and at ss_cold, bg_low releases within the same step as the VDDPIX comparator turns right, so a VDDPIX held near 2.0 V could leave a short window in which both read up. A ramp crosses it within a few microseconds and the comparator then clears the delay again, but a supply that stays there is not covered.

bias_startup slow at ff_hot
   ``signoff sim signoff/column.toml bias_startup`` took 191 s at tt and 170 s at ss_cold and met its four rows at both, with the longest rise 59.8 and 70.9 us. At ff_hot it had not ended after 24 minutes and was stopped. Scratch decks of single cases at ff_hot took 6 to 15 s each, except VDDA first with the 1 ms ramps, which took 94 s and 5,136 time points, about 1,000 per 100 us while VDDA ramped and VDDPIX was still off. In that window the midpoints of the two-pfet pull-ups from vbp (bg_kick1, pixel_pull1 and delay_pull1 most of all) sat between two devices that were off, near 0 V, and flipped by some 10 uV from step to step, which held the time step down.

   A native nfet with its gate on vdda now ties each midpoint of the five pull-ups that hold a flag high (bg_kick, bg_low, pixel_bad, vdda_bad and delay_busy) to vddpix. It conducts while VDDA is up and VDDPIX is below VDDA, and it is off by about 0.9 V or more once VDDPIX passes its threshold, so the thresholds, delays and the block's current did not move (3.757 uA from VDDPIX at tt, before and after). Only flags that mean not up are strengthened while it conducts, and ready keeps its own pull-up. The case that took 94 s took 7.5 s. The bench also runs each case alone, since one case with small steps set the step of all six, and ends the fast ramps at 400 us, about 270 us after the latest bias_ok that bias_ok_rise allows. The buffer current it prints for those cases, which is no row, fell by about 3 uA at ff_hot with the shorter settle. ``signoff sim signoff/column.toml bias_startup`` then took 24, 26 and 22 s at tt, ss_cold and ff_hot and met its rows, with the longest rise 60.3, 71.0 and 49.8 us, and 51.7 us at ff_hot with VDDPIX at 3.0 V (``--at vdd=1.98 --at vddpix=3.0 --at temp=85``). ``bias_reference`` gave the same thresholds within 1 mV at the three corners, and ``read_noise`` 454 uV at tt.

Stage and buffer
----------------

Auto-zero after a saturated row
   At ten times saturation the column line sits at 0 V, and the reset at clock 0 steps it back by about 1.26 V through C_S onto the summing node. With 10 uA in the OTA and AZ closed only from clock 0 to 5, the stage had not recovered at ss_cold when AZ opened, and a dim row after the saturated one read 19 mV low. AZ now closes at clock 62, once HL has opened, and the OTA runs on 20 uA (``ib_ota`` of 2 uA). Its two bias resistors are half as long, so their drops, which set the cascode headroom, stay as they were. Without that the OTA sat 16 mV from its level at a 0.40 V output at ff_hot. In the sign-off run the dim row after saturation then read within 1.0 mV of the dim row after a dark row at every corner, and the column drew 49 uA at tt.

Sign of the C_O step
   The stage is inverting, so a plate that steps up by V_THR - V_REFS lowers the output. The plate of C_O rests at ``vthr`` while ``lgo`` is low and steps to ``vrefs`` when ``lgo`` rises, which lifts the low-gain reading by C_O/C_F x 0.25 V, about 0.27 V.

Low OTA gain
   Mirrors drawn from devices of different widths fell into different model bins. The tail gave 3.2 uA instead of 4 uA, and the top mirror and the sinks sat in triode. Every ratio is now built from identical unit devices, and the gain is 61 dB.

Hold error from one shared edge
   HL closing and ``lgo`` rising on the edge that opens HH leaked C_HL's charge and the plate step into C_HH (about 4 mV). Gates inside the sampler let HL and the plate switch act only once HH is open.

High-gain sample after a saturating row
   C_HH still held the previous row's 1.65 V when HH closed, and the OTA slewed it down for most of the 0.6 us window. A dim row after a row at ten times saturation read 36 mV high. HH now closes at clock 44, which gives 1.2 us of tracking.

Mux kick at the decision
   When the decision turns ``gain`` from 1 to 0, the mux connects C_HH to the buffer input, which still holds the low-gain reading of the previous row. The kick of about 27 mV on C_HH was not absorbed by clock 56 and left 6.5 mV on the dim row. The comparator now fires at clock 53, three clocks before HH opens. The reading is then decided on 4.7 us of the 5.0 us exposure, so a row just below the switch-over reads at most about 0.66 V against a low-gain start of about 0.676 V, and the output still rises through the switch-over.

Read-noise estimate at a railed OTA
   The summing node's DC path of 1T let its leakage rail the OTA in the hold phase of ``read_noise``, with the output at 43 mV at tt and 32 mV at ss_cold (``op`` in a scratch copy of the deck), so hold_uv and buffer_uv were read with the output cascode off. The path is 1G, which keeps the output within about 1 mV of its auto-zero level at every corner. For the unchanged design buffer_uv at tt rose from 102 to 265 uV.

Auto-zero noise read at the amplifier output
   The auto-zero phase was analysed with ``hh`` closed, while it is open when ``az`` opens at clock 5, and it read the OTA output rather than the charge left on the summing node. With ``hh`` open the output read 514 uV at tt, and the frozen charge, which also holds the column line and the C_O plate, reads 289 uV for the same design. Resistors and the bias outputs ``ib_ota`` and ``ib_buf`` were not counted either. With all of this the first cut read 630 uV at tt and 740 uV at ff_hot with both supplies low, above the 700 uV limit.

Stage capacitors against auto-zero recovery
   Doubling C_S, C_F and C_O took autozero_uv from 289 to 202 uV at tt, but when ``az`` opened after a row at ten times saturation the stage had not recovered at ss_cold, and the dim row read 76.6 mV low (scratch run of row_cycle's deck). The OTA pulls the summing node with no more than its sink current, about 6 uA at ss_cold, and the charge of the column's 1.2 V return through C_S grows with C_S. At 1.5 times with a 1.5 pF C_HH the dim row read 5.7 mV low. The stage uses 1.25 times (0.62 pF, 0.62 pF and 0.67 pF), where it reads 1.6 mV low at ss_cold, and a 1.5 pF C_HH, which lowers hold_uv from 222 to 192 uV at ff_hot with both supplies low and still settles in the ``hh`` window at ss_cold.

OTA sink noise
   The fold sinks were the largest OTA sources, 153 uV each at the high-gain hold at tt. Sinks and their reference of 2/4 um lower their gm at the same current, but their larger V_DSAT left the output cascode 12 mV from triode at a 0.40 V output at ff_hot with R2 of 75 um. R2 of 70 um shares the headroom, with 55 mV on the sinks and 22 mV on the cascode at ff_hot, where the first cut had the cascode 7 mV into triode.

Low-gain hold at ff with both supplies low
   ``make crossings`` read 1.013 mV of hold error on C_HL at 0.90 V at ff, 85 C, 1.62 V and 3.0 V, against the project's own 1 mV, while C_HH, 1.47 pF since the noise work, read 0.648 mV. A C_HL of 1.47 pF brought the crossing to 0.675 mV, but C_HL then kept part of a saturated row's low-gain level through the 0.4 us of HL, and the dark low-gain reading after a saturating row moved by 9.7 mV at ss_cold against 5 mV (``signoff sim signoff/column.toml row_cycle --corner ss_cold``). C_HL stays 1 pF and the crossing is listed in ``signoff/pending``.

Buffer phase margin at ff_hot
   The buffer's loop kept 58.7 deg at ff_hot against 55 deg, within a tenth of the limit. A Miller capacitor of 28 x 28 um instead of 24 x 24 um gives 65.4 deg at ff_hot, 69.2 deg at tt and 73.1 deg at ss_cold, and the 0.1% settling of a 0.5 V step takes 497 ns at ss_cold and 312 ns at ff_hot, against 442 and 268 ns before (``signoff sim signoff/column.toml buffer_loop`` and ``buffer_step`` at each corner). The read noise at ff_hot fell from 522 to 515 uV.

Gain flag lost at the comparator reset
   With R2 of 75 um ``signoff sim signoff/column.toml row_cycle --corner ff_hot`` read ``gain`` 0 for the saturating row, because ``outa`` of the comparator jumped from 0 to 1.19 V in one 0.24 ns step when ``cmp`` fell at clock 58 and cleared the latch. The same deck run to the saturating row with a step limit of 2, 4, 6 or 0.1 ns instead of 5 ns kept ``gain`` at 1 with ``outa`` below 0.22 V, and so did the 5 ns run with the column filter, the stage capacitors or the long sinks undone. The flip comes from the integrator at the comparator's reset, not from the stage. The latch that holds ``gain`` is now written only while the strobe is high (see "Gain latch open through the reset" under the comparator).

Reference after RST opens
   The first cut held the stage's reference while RST still held the photodiode, so the photodiode's reset kTC and RST's feedthrough stayed in every high-gain reading. The reference is now held on C_S when ``az`` opens at clock 8, two clocks after RST opens. With ``az`` at clock 7 a 0.25 fC step drawn from the photodiode 20 ns after RST opened still moved the high-gain reading by 0.21 of its step on the photodiode at tt (scratch copies of ``reset_sample.sp``), because the column settles from RST's feedthrough with a time constant of about 35 ns, set by the follower's transconductance at 4 uA and the 1.7 pF of the column line. At clock 8 the column has settled.

Low-gain reading with the reference after RST
   With one reference held after RST opened, the mid row read 0.634 V at tt against 0.624 V at dark, and ``full_well``'s ladder never reached 0.90 V (``signoff sim signoff/column.toml full_well --corner tt`` at the first try). The photocharge collected between RST opening and the reference sits on the photodiode alone and lowers the reference by Q / C_PD, while the low-gain reading measures the charge over C_PD + C_OF, so that charge was weighed about 36 times too heavily. At the mid current and 0.2 us it outweighed the whole low-gain signal. A second input capacitor C_L of 0.62 pF now holds the column while RST still holds the photodiode (``lr`` low from clock 5), its plate floating until the low-gain sample. The stage is reset between the samples (``az`` closed from clock 58 to 61) and C_L's plate is switched back to the column at clock 62, so the low-gain reading is referred to the reset level, whatever the light, and the high-gain reading to the level after RST opened.

Column clamp against the dark reference
   The black-sun clamp is a copy of the pixel's follower and row select on the column line, whose gate is driven to ``clamp_level`` from clock 0 to 9. Close to the dark level it shares the column current and weakens the step rejection. At tt, with ``az`` at clock 8, the step moved the high-gain reading by 0.013 of its step without the clamp, 0.022 with the clamp at 1.16 V and 0.087 at 1.24 V, and at ff_hot by 0.043 at 1.16 V and 0.16 at 1.24 V (scratch copies of ``reset_sample.sp``). The clamp level is 1.16 V, and the barrier ``vovb`` fell from 1.65 to 1.50 V, so that a photodiode discharged to the clamp before the reference still reads well above V_THR at the barrier. V_THR is 0.60 V, since the high-gain dark reading is now within a few millivolts of ``vrefs``.

Stage reset between the samples
   With ``az`` closed for two clocks around the sharing, the mid row at ss_cold read 0.565 V on low gain against 0.613 V at dark (``signoff sim signoff/column.toml reset_sample --corner ss_cold``). The column's step of about 0.6 V as OVF opens reached the summing node, and the OTA had not brought it back to ``vrefs`` when ``az`` opened, which left 38 mV on the node and about 90 mV at the output. OVF now opens at clock 57 with ``az`` still open, and ``az`` is closed from clock 58 to 61 after the column has settled. The mid row then read 0.741 V at ss_cold. A reset of two clocks, tried to gain a clock for the low-gain sample, left the summing node 5 mV above ``vrefs`` at ss_cold after the column's step at the share, and the model's agreement at ss_cold fell to 3.2% (``signoff sim signoff/column.toml model --corner ss_cold``), the transistors reading 10 to 16 mV low over the whole low-gain range.

Low-gain sample slewing from the reset level
   With C_L's plate, the lift and HL all switched at clock 62, the OTA had to carry C_HL from the reset level through the whole low-gain reading within the 0.4 us of HL. At ss_cold a row at ten times saturation read 0.948 V in ``row_cycle`` and 293 nA read 1.097 V against the buffer's top of 1.16 V (``signoff sim signoff/column.toml row_cycle --corner ss_cold`` and a scratch copy of ``reset_sample.sp``). C_L's plate and the lift now switch at clock 62, a clock before HL closes at 63, so C_HL only moves from its previous level as in the first cut, and the saturating row of ``reset_sample`` at ss_cold rose from 0.963 to 0.993 V.

Low-gain hold after a saturating row
   With HL closed from clock 63 to 67, the dark low-gain reading after a saturating row moved by 5.10 mV at ss_cold against the project's own 5 mV (``signoff sim signoff/column.toml row_cycle --corner ss_cold``), because C_HL starts from the saturated level and settles with a time constant of about 100 ns there. HL now stays closed for five clocks, to clock 68, and ``az`` closes at 69.

Knee current against the lower barrier
   With ``vovb`` at 1.50 V the photodiode holds about 11 fC at ss_cold, and the 2 nA of ``full_well``'s knee row did not reach it within the knee window, so both ``full_well`` and ``row_cycle`` stopped with "the slope never falls to half of its start" (``signoff sim signoff/column.toml full_well --corner ss_cold``). The knee row runs at 3 nA.

First strobe of the full-well run
   With C_OF drawn at a tenth, the planted fault of ``full_well_ratio``, the first row's strobe at clock 53 set ``gain`` to 1 at ff_hot, so the knee row read the low-gain path and the bench stopped instead of failing the row, and the fault was not caught (clean-clone run of ``.ci/run`` on 7e03eb5). That row starts from the operating point at time zero, whose stage output is not the state of a running row cycle. Its strobe now comes at clock 90, while ``az`` holds the stage at ``vrefs``, so ``gain`` starts at 0 whatever the state.

First row of a bench from its operating point
   In the first row of ``reset_sample.sp`` the column at clock 5 stood 30 mV below its settled reset level at ss_cold, because the operating point at time zero is not the state of a running row cycle. The low-gain dark reading was 45 mV low. The bench runs a settling row first, as ``row_cycle`` does.

Comparator and trim
-------------------

Gain latch open through the reset
   The NAND SR latch was set and cleared through plain inverters on outb and outa, so it followed the latch outputs at any time, the comparator's reset included. At the reset the winning output falls first, and the losing output follows its still charged integrating node up through its cross PMOS until its reset NMOS pulls it back. In ``gain_latch`` at ff_hot the loser rose to 0.30 V on the schematic and 0.25 V on the extracted core, against an inverter threshold near 0.8 V, and in the ``row_cycle`` run with a 5 ns step it reached 1.19 V and cleared the flag. Each inverter is now a NAND with ``cmp`` (M38 to M41 added, M17 and M19 the upper device of each stack), so set and clear can act only while the strobe is high. ``cmp`` reaches these gates directly, while the reset goes through the ``cmp`` inverter first. In a scratch copy of ``gain_latch`` at ff_hot on the schematic, setb was back at 1.97 V 1.3 ns after ``cmp`` began to fall, when outb had only started to fall, and the loser's peak, now 0.36 V because the winner falls faster once its pull-up has let go, came 0.7 ns later with ``cmp`` at 0 V. While both outputs are low the latch holds. At the strobe's start both outputs rose together to at most 0.39 V before they parted (ss_cold and ff_hot), and set and clear were never asserted together. The pull-ups are gated by the same NAND outputs, so they now release as ``cmp`` falls and no longer fight the reset. A flip-flop on the strobe's falling edge was not used, because the flag would reach the mux at clock 58, after HH opens at clock 56, and the OTA would no longer absorb the mux kick on C_HH. The old latch also passed ``gain_latch`` at ff_hot, so the bench holds the fix against regressions rather than reproducing the row cycle's flip.

   On the extracted core ``gain_latch`` met its row at tt, ss_cold and ff_hot, with the flag past half of vdda 15.5, 22.7 and 12.2 ns after the strobe's edge. ``signoff sim signoff/column.toml decision --samples 5`` gave a longest decision of 22.1 to 25.9 ns at tt, 31.6 to 37.4 ns at ss_cold and 16.8 to 19.7 ns at ff_hot, against 28.8 to 38.3 ns and 15.2 to 18.7 ns before at the last two. The NAND's stack of two minimum nmos flips the pull-up about 1 ns later at ff_hot. ``trim`` at tt over two samples left -0.98 and -0.46 mV with a step of 1.76 and 1.77 mV. ``row_cycle`` at ff_hot, with its 5 ns step, met every row of its own and read ``gain`` as before, with the dim row after saturation at -2.57 mV.

Tail charge dump
   With only junction capacitance on the integrating nodes, the precharged tail node dumped its charge and the latch decided within 3 ns with erratic thresholds. About 100 fF of MIM on each integrating node slows the integration.

Tail switch coupling
   A tail switch above the tail source coupled the ``cmp`` edge into ``ib`` through the large gate capacitance and cut the tail current for about 40 ns. The switch sits below the tail source.

Trim unit current doubled
   A 2.24 um wide diode against 0.42 um units gave 100 nA a unit instead of 47 nA, through the narrow-width effect. The diode is five unit-size devices.

Non-monotonic trim
   NMOS group switches starved as the integrating node rose, and per-group switch capacitance gave code-dependent charging currents as large as a unit. Each unit has its own pair of PMOS steering switches, which also act as its cascode.

No decision at the end codes
   The cross-coupled PMOS with their wells at ``vdda`` tripped too late, and the extreme codes gave no decision. LVT devices with their wells on their own sources fix it.

Offset and step
   A 4/0.5 um pair gave about 17 mV (1 sigma). An 8/1 um pair gives about 9 mV with a step of 2.2 to 2.4 mV at tt. A 16/1.5 um pair gave 6 mV but a step near 3 mV.

Latch held balanced in the row cycle
   At ff_hot, with the stage output 11 mV below V_THR at the strobe, both latch outputs sat at 0.74 V for the whole strobe in a copy of ``row_cycle``'s deck with a 0.49 nA row. That state is an operating point of the latch with the strobe high, but an unstable one. A transient started from it with the default trapezoidal method left it within 9 ns, and the same row decided within 10 ns with that method or with a 0.1 ns maximum step. Gear integration at the deck's 5 ns maximum step damps the latch's regeneration, whose time constant is about 1 ns. The comparator's benches keep the trapezoidal method. With the changes below, ``row_cycle`` at gear and 5 ns decided the row a tenth above the switch-over low at ss_cold with the stage output 19.6 mV above V_THR (``signoff sim signoff/column.toml row_cycle --corner ss_cold``), and the same deck decided it high at a 0.5 ns maximum step. ``row_cycle`` now integrates with the trapezoidal method.

Kickback moved the threshold in the column
   The strobe lifts the pair's common node by about 0.5 V within 2 ns, and the pair's gate charge kicks both inputs. V_THR recovers through its 1 kOhm in under a nanosecond, while the stage output, held by C_HH, was still 5.3 mV high 5 ns after the edge at tt. With the 8/1 um pair the threshold at the mid code was -9.2 mV at tt, -13.7 mV at ff_hot and -4.5 mV at ss_cold in the column, against +1.3, +1.6 and +1.1 mV with 1 kOhm sources, which is what ``trim`` measured. The calibration sees V_THR on both inputs and cannot remove the difference. Each gate now sits behind 50 kOhm of res_high_po with 400 fF of MIM to ground (20 ns), so the kick stays on both gates alike while the latch decides. In the column the threshold now lies within 0.20 mV of the one with 1 kOhm sources at every corner, from scratch decks of the comparator on the neighbours of ``benches/decision.neighbours.sp``. ``trim`` now measures on those neighbours.

Trim step above 2.5 mV
   With 1 kOhm sources the 8/1 um pair gave a step of 2.28 mV at tt and 2.78 mV at ff_hot. Widening it at L = 1 um barely helped (2.40 mV for 24/1 um at ff_hot), halving L did (1.70 mV for 16/0.5 um). A 32/0.5 um pair gave 1.60 mV with less offset, but it pushes twice the charge into the stage once the latch has decided, and 1.6 mV of it was still on the stage output when HH opens at ss_cold, against 0.24 mV with the 8/1 um pair and 0.70 mV with 16/0.5 um. The pair is 16/0.5 um, and the latch's cross-coupled PMOS are 2/0.35 um, which took the largest of ten offsets at tt from 15.0 to 13.0 mV. Over 20 samples in the column the step is 1.37 to 1.70 mV at tt, 1.11 to 1.39 mV at ss_cold and 1.37 to 1.97 mV at ff_hot, the search ends between codes 5 and 24, and the trimmed threshold stays within -1.08 to +0.56 mV (``signoff sim signoff/column.toml trim --corner ff_hot``, and the same at tt and ss_cold). The bias currents and the trim units are unchanged.

Latch output clamped at ff_hot
   The spare unit's switch to ``lower`` had its well on the unit's own node, which the dump switch holds near 0.95 V while ``spare`` is low. Once ``lower`` rose a diode drop above it, that switch's drain junction conducted into the well. At ff_hot the winning output stopped at 1.72 V (87% of vdda), ``decision`` failed at that corner, and the tail drew 12.5 uA for the rest of every strobe, so the comparator averaged 1.17 uA against its 1 uA budget. That switch now has its well on vdda. The winning output reaches 1.97 V, 0.6 uA of leakage through the losing LVT cross device remains, and the comparator averages 0.33 uA at tt and 0.57 uA at ff_hot, from a scratch deck with the comparator and the trim array on their own supplies over two rows.

Stage settling in the decision bench
   At ss_cold the stage output still differed by 0.83 mV 0.6 us after a 150 mV ramp, depending on the level it came from (time constant about 0.1 us), and the firing 0.1 mV below the threshold went the wrong way after a strobe 150 mV above it (``signoff sim signoff/column.toml decision --corner ss_cold``). ``decision`` waits 1.2 us after its last ramp and sets ``gain`` with a strobe only 40 mV away. At reltol 1e-5 one threshold at ff_hot sat 0.12 mV from the one at 1e-6 and a firing 0.1 mV above it went the wrong way, so ``decision`` runs at 1e-6, which agreed within 10 uV with 1e-7. ``trim`` stays at 1e-5, which agreed within 0.03 mV with 1e-6 in the column.

Save list lost at reset
   ngspice forgets the ``save`` list at ``reset`` and saves every node again, and a control vector named ``high`` then read the node of that name, so the first bisection of ``decision`` ran to its bound. Both benches repeat their ``save`` after each ``reset`` and give no control vector the name of a node.

Decision time on the extracted core
   The drawn core puts 83 fF of wiring on each of raise and lower, most of it along the trim array, on top of the 100 fF integrating capacitors. At ss_cold the longest decision in ``decision`` rose from 25 to 31 ns on the schematic to 38 to 53 ns over four samples of the extracted core, over the project's own 50 ns (``signoff sim signoff/column.toml decision --corner ss_cold --samples 4``). The time did not depend on the input. The latch resolved 27 to 35 ns after the strobe, and the winning output then took another 11 to 17 ns from 1.1 V to 90% of vdda, because it follows raise or lower through its latch PMOS, and the tail charges both nodes with about 10 uA.

   Two attempts were made on the integrating capacitors. With 5 x 5 um the time was 27 to 37 ns, but the untrimmed thresholds at ff_hot were +12 to +20 mV over four samples against -8 to +11 mV with 7 x 7 um (``signoff sim signoff/column.toml trim --corner ff_hot --samples 4``). With 6 x 6 um the time was 32 to 45 ns over four samples at ss_cold, and the first two samples at ff_hot gave -3.9 and +15.8 mV untrimmed. Neither size was taken.

   The third attempt leaves the capacitors and adds a PMOS pull-up (W 0.42, L 0.15 um) from vdda to each latch output, gated by that output's own inverter. It turns on only once the inverter has flipped, so it completes the winner's rise and charges its integrating node with it, and the reset NMOS of the output overrides it at the end of the strobe. With the pull-ups appended to the extracted netlist of ss_cold sample 3, the threshold moved by 0.08 mV and the longest decision fell from 53.8 to 35.2 ns (scratch copies of that sample's deck). After drawing the pull-ups, ``signoff sim signoff/column.toml decision --samples 5`` gave 28.8 to 38.3 ns at ss_cold and 15.2 to 18.7 ns at ff_hot, and ``trim`` over 20 samples ended its searches between codes 4 and 24 at every corner with trimmed errors within -1.83 and +1.09 mV.

Mismatch samples across layouts
   A fixed-seed sample draws each device's mismatch in the order of the netlist, and the extraction numbers its devices by position. A change that adds or moves devices therefore gives every sample new draws: ss_cold sample 1 of ``decision`` read -3.7 mV before the pull-ups were drawn and +13.7 mV after, while the same pull-ups appended at the end of the old extraction moved sample 3 by 0.08 mV. Two layouts are compared over the spread of their samples, never sample by sample. The shifts seen with the smaller integrating capacitors were judged sample by sample, so they may be of this kind.

Row lines over the photodiode node
   The dark reading on the extracted core was 0.497 V at tt against 0.451 V on the schematic. The reset level is held while RST is still high, so the falling edge of RST, 3.3 V, couples onto pd after the sample and is not cancelled. The drawn pd strip ran under the metal2 drops of rst and ovf from their upper gate contacts, which added 0.22 fF from rst to pd (about 55 mV at pd on 13 fF). RST and OVF now have their gate contacts below the row only, and their lines leave downward and pass under the vddpix drop on metal3. The extracted coupling from rst to pd fell to 0.074 fF and from ovf to pd from 0.18 to 0.068 fF (``signoff extract signoff/core.toml core``).

Benches
-------

Metastable latch at the operating point
   The SR latch comes out of the operating point half way between the rails, and a single firing chattered and could leave ``gain`` at 1. ``full_well`` runs a dark row before its knee row, so the latch is set by then.

Switch-over rows missed the switch-over
   A switch-over current computed from the dark and dim readings put both rows on the low-gain side, because the comparator decides in place with its kickback and offset. ``row_cycle`` finds the current by bisection on a short run and places its rows a tenth below and above the bracket.

Threshold resolution of the trim bench
   With ``reltol`` at 1e-4 the integration error alone moved a measured threshold by up to 6 mV at ff_hot, so a search could end one code off and show 7.2 mV after trim. ``trim`` runs at ``reltol`` 1e-5, which agreed within 0.1 mV with a run at 1e-6 and a 0.25 ns step.

   Each trial of a bisection is a transient of 1.4 us, and ``trim`` spent 55 of them on a run. The thresholds at codes 0 and 31 serve only the step, which divides their difference by 31. Each is bisected in 6 trials between the column levels that steps of 0.5 and 3.5 mV would give from the mid code's level, which leaves it within 0.38 mV and the step within 0.025 mV, and a step outside that range fails the run. The mid code takes 12 trials over 0.2 V (within 0.025 mV), and the trimmed threshold 9 trials over 25 mV (within 0.025 mV), the same bisection as in ``cal_replay`` and ``startup_cal``. A run makes 38 trials. Over two samples the step moved by 0.006 mV at tt and 0.0003 mV at ss_cold and the thresholds by 0.018 mV at most, and the runs took 131 s against 187 s at tt and 144 s against 209 s at ss_cold (``signoff sim signoff/column.toml trim --corner CORNER --samples 2``, each beside the former bench).

Step limit of the threshold decks
   A scratch copy of the trim deck with a 40 ns step limit instead of 10 ns printed a slope of 0 and equal thresholds at codes 0 and 16, because no time point fell in the 18 ns before the strobe over which the stage output is averaged. The threshold decks keep their 10 ns limit.

Reset between threshold trials
   Without signoff's ``.spiceinit`` a ``reset`` of the trim deck took 1.2 s, as long as a trial's transient, and altering the column's source in place looked like it would halve the bench. Under that init (``ng_nomodcheck`` among it) a reset takes about 0.5 s, and eight trials took 14.1 to 14.8 s with the source altered against 13.4 s with ``alterparam`` and ``reset`` (scratch copies of the tt deck). The decks keep ``alterparam`` and ``reset``. Scratch decks are timed with ``SPICE_USERINIT_DIR`` set to the ``spice`` folder of a signoff run.

Knee column run to the end of the ladder
   ``full_well`` simulated its knee column beside the low-gain ladder for all 120 us, although the knee is taken by 15.5 us, and ``row_cycle`` and ``model`` run the same deck at every corner. The knee row and the ladder now share one column: a dark row, the knee row, a dark row at the normal timing, from which the ladder starts as from a first row, and the eleven ladder rows, 139.6 us in all. At tt the high-gain well came out the same and the low-gain well moved by 0.00004 fC. The step limit is 20 ns instead of 5 ns, which moved the ladder readings by 0.04 mV at most, the high-gain well by 0.020, 0.033 and 0.001 fC at tt, ss_cold and ff_hot (the knee is found to 50 ns, 0.1 fC), and full_well_ratio by -0.06, -0.05 and -0.005. The bench took 26 s at ss_cold and 30 s at ff_hot against 142 and 136 s before (``signoff sim signoff/column.toml full_well --corner CORNER``, each beside the former deck).

Start-up run past the held code
   ``startup_cal`` ran its start-up to 200 us so that a late ``bias_ok`` still gives a figure, while at tt the code was held by 82 us. The transient now pauses as ``cal`` rises and as it falls (``stop when``) and ends 1 us after the fall, which halved the bench at tt with the same codes, clocks and ``ok_us``. ``resume`` after a transient that has reached its end starts it again from 0, so a run in which ``cal`` never rose would have been simulated three times. The deck resumes only a transient that paused before its end.

Benches under a capacitor off by ten
   With C_OF drawn at 4.4 x 4.4 um, the low-gain column of ``full_well`` drove the photodiode below ground after its low-gain sample, and ngspice stopped with a collapsed time step on ``low_pd`` near -0.1 V. A scratch deck with the kit's pw2nd_05v5 diode alone and an ideal 12 nA source held the node at exactly -0.1 V, and with the diode replaced by a capacitor the node went to -0.43 V without trouble, so the step collapses in the kit's diode model. Its sidewall built-in potential (php) is 0.2 V, so with the default coefficient of 0.5 the forward form of its depletion charge starts at 0.1 V, which may be the cause (not traced further). With C_O at a tenth, ``row_cycle``'s well step stopped because the low-gain ladder never reached 0.90 V. ``full_well`` now fades its ladder's photocurrent out as the photodiode nears ground, as ``row_cycle`` does, and its ladder starts at 0.06 of the design current, so that a well of a tenth still has two rows below 0.90 V. With C_OF at a tenth it gives a full-well ratio of 2.52 at tt against 18.95 without the fault (``signoff sim signoff/column.toml full_well --corner tt`` on a patched copy), and that case is the planted fault ``overflow_capacitor_tenth``.

Photodiode driven past ground
   With the logic in the loop, ``row_cycle`` at tt stopped at 80 us with a collapsed time step on ``pd``, at the end of the row at ten times saturation, whose photocurrent takes the photodiode below ground within its integration. The same row had passed without the logic, where the time steps fell elsewhere. The kit's photodiode model stops the step near 0.1 V of forward bias (see the note above), so the bench's photocurrent now fades out as ``pd`` nears ground, through a tanh of 25 mV width centred at 0.1 V, and is unchanged above 0.2 V, where every other row stays. At tt the row at ten times saturation still read 542 mV above full scale with ``gain`` high (``signoff sim signoff/column.toml row_cycle --corner tt``). The model's transistor sweep kept a plain current source, and in the clean-clone run of CI at commit 36e1efb it stopped at tt with a time step too small at 113.8 us, in its row at ten times saturation, after the bias_ok merge had moved its time steps. It now fades its photocurrent the same way, and ``signoff sim signoff/column.toml model`` at tt, ss_cold and ff_hot gave model_agreement 0.76, 1.07 and 0.53%.

Logic bench voided by its fault
   With the planted fault that drops the strobe substitution, ``cal_logic`` printed ``clocks = failed`` for the cases that never held a code, so the run gave no value and the fault was not caught with a figure. A case that never holds a code now counts at the bench's bound of 200 clocks, and the fault gives 192 failures and 200 clocks (``signoff sim signoff/column.toml cal_logic`` on a patched copy).

Latch decided by the time step
   With the output pull-ups drawn, ``row_cycle`` at tt missed ``switch_rise`` with -55 mV: the row below the switch-over, after a saturating row, held a high-gain reading of 0.737 V with ``gain`` low. At its strobe the stage output was 70 mV above V_THR and outb led outa by 0.46 V, then one 3.2 ns step of the simulator put the latch in the opposite state. With a 1 ns step or ``reltol`` at 1e-4 or 1e-5 the same strobe resolved the right way, and the bisection gave a switch-over current of 0.576 nA against 0.901 nA at the default ``reltol`` (scratch copies of the tt deck). ``row_cycle`` now runs at ``reltol`` 1e-4.

First strobe of the decision bench too early
   In a whole sign-off run on the extracted core, ``decision`` failed two of five samples at ss_cold because its first strobe, 40 mV of stage output beyond the level under test, left ``gain`` the wrong way 0.5 us after the first ramp, with the stage's larger capacitors still settling. The first strobe now comes 0.9 us after that ramp and the second 1.2 us after its own, and every sample of ``signoff sim signoff/column.toml decision --corner ss_cold --samples 4`` set ``gain`` as expected.

Latch probes on the extracted core
   The extracted core is flat, so the latch output that ``trim`` probed as ``xdut.xcomparator.outa`` is named ``xdut.xcomparator_outa`` there, and the bench stopped with an invalid vector. ``measure::inner_net`` takes the name from the netlist that the run includes, hierarchical on the schematic and flat on the extraction.

Time step too small at ten times saturation
   In one whole sign-off run the row cycle at tt stopped at 72.7 us with ngspice's "timestep too small" on the ``rst`` node, while the photodiode was being driven into forward bias by the row at ten times saturation. ``row_cycle`` then integrated with ``method=gear``. Gear damps the latch's regeneration (see the comparator's notes), and with the repaired comparator on the extracted core it decided the row a tenth above the switch-over low at ss_cold. ``row_cycle`` now integrates with the trapezoidal method, which ran every row at tt, ss_cold and ff_hot on the extracted core, the row at ten times saturation among them, with ``switch_select`` met at ss_cold (``signoff sim signoff/column.toml row_cycle --corner ss_cold``).

Column settling after reset
   The column is still 12 mV from its final level 100 ns after RST falls, so the slope of the column against the photodiode is taken from clock 10.

Model
-----

The real-number model (``model/column_model.sv``) follows one column through the row cycle on its 10 MHz clock. The pixel closes each clock period at the rising edge, the stage follows at the falling edge from the same period's phases, and the comparator judges a strobe at the next rising edge, so no block reads a value that is being written. The photodiode integrates alone down to the barrier, the excess spills into C_OF, both nodes share as OVF opens, and the follower moves the column by A_SF times the photodiode. The stage output approaches its target with a first-order time constant. At high gain that target is V_REFS plus the column's fall below the reference held as ``az`` opens at clock 8, which the clamp keeps from falling below the column of a photodiode at V_CLAMP. At low gain, once the stage has been reset and ``lgo`` is high, it is V_REFS plus the C_O lift, plus G_LOW times the column's fall below the reset level that C_L held at clock 5, plus G_DRIFT times its fall since the stage's reset. ``benches/model.tcl`` takes every parameter at the corner being run, from runs of the blocks rather than from the column run it is compared with:

- the high-gain and low-gain wells from ``full_well.sp``,
- the pixel with its column source from ``model_blocks.sp``: C_PD and the follower gain from a row at 0.45 of the high-gain well, C_PD + C_OF from the shared level of a row at half the low-gain well, and the dark levels from a dark row,
- the stage and buffer from the same deck, on a column line driven through 22 kOhm with the core's comparator strobed on the stage output as in the row cycle: TAU_LOW from the step of a first lit row after a dark one, G_DRIFT from a row whose column falls after the stage's reset, V_STAGE_TOP and V_BUFFER_TOP from the second of two rows at the bottom,
- the threshold from ``model_threshold.sp``, a bisection at the mid code on the comparator's neighbours in the column,
- the read noise from ``read_noise.sp`` and ``read_noise.tcl`` on the schematic, and the part of the reset kTC that is left from ``reset_sample.sp`` run to its row with the charge step.

The values below are from the ``model`` bench in the clean-clone run S8 (see the README).

=========================  ======  =======  ======  ==========================================
Parameter                  tt      ss_cold  ff_hot  Run
=========================  ======  =======  ======  ==========================================
high-gain well (fC)        8.26    11.26    5.41    full_well
low-gain well (fC)         129.5   151.5    113.5   full_well
C_PD (fF)                  12.17   13.32    11      model_blocks, pixel
C_OF (fF)                  420.3   471.4    371.4   model_blocks, pixel
V_BARRIER (V)              0.734   0.604    0.882   model_blocks, pixel
A_SF                       0.843   0.843    0.838   model_blocks, pixel
V_RST_STEP (mV)            76.9    63.3     85.7    model_blocks, pixel
V_OVF_STEP (mV)            3.13    2.05     4.56    model_blocks, pixel
I_DARK (pA)                4.39    4.43     13.2    model_blocks, pixel
V_COL_RESET (V)            1.267   1.207    1.319   model_blocks, pixel
G_HIGH                     0.999   0.998    1.001   model_blocks, stage
G_LOW                      0.996   0.978    1.002   model_blocks, stage
G_DRIFT                    0.97    0.867    1.054   model_blocks, stage
V_OFFSET_HIGH (mV)         1.02    0.67     1.94    model_blocks, stage
V_HOLD_STEP_HIGH (mV)      -0.59   0.24     -1.62   model_blocks, stage
V_OFFSET_LOW (mV)          0.84    0.8      0.66    model_blocks, stage
TAU_HIGH (ns)              77.9    108.4    69.8    model_blocks, stage
TAU_LOW (ns)               80.5    93.9     80.5    model_blocks, stage
V_STAGE_TOP (V)            1.749   1.539    1.826   model_blocks, stage
V_CMP_OFFSET (mV)          1.21    0.47     1.92    model_threshold
V_BUFFER_OFFSET (mV)       0.36    0.12     0.72    model_blocks, buffer
V_BUFFER_TOP (V)           1.443   1.158    1.673   model_blocks, buffer
=========================  ======  =======  ======  ==========================================

C_O_RATIO is the design ratio 0.375, and the rest of the lift is part of V_OFFSET_LOW. V_CLAMP is the clamp's gate level of 1.16 V. TAU_LOW of 80.5 ns at tt and ff_hot is the longest time constant that settles the step to within the 0.2% that the two rows resolve. I_DARK is the photodiode's slope over the last 2.6 us of the dark integration, so it also holds the slow settling after RST falls.

Stage lag at the samples
   A first model whose stage output reached its target at once read the row at 1.5 times the low-gain well 5.6 mV above the column at tt. The photodiode still discharges through the low-gain sample, and the summing node sat 1.7 mV below its settled level when HL opened (a scratch copy of ``row_cycle.sp`` with the summing node saved), about 80 ns of lag on the column's ramp. The high-gain sample lags in the same way. The stage is first order, with TAU_HIGH from a ramp through the high-gain sample against a static row and TAU_LOW from a ramp through a low-gain sample held 3.3 us with ``az`` open, so that neither carries the settling from the previous level.

Strobe's kick on the high-gain hold
   With the comparator idle in the block run, the high-gain dark level was held 1.5 mV lower than with the strobe (0.3996 against 0.4011 V at tt, scratch runs of ``model_blocks.sp``), because the strobe at clock 53 kicks the stage output and the OTA has not fully recovered when HH opens. The core in ``model_blocks.sp`` has its comparator on the readout's stage output and strobes it as in the row cycle. V_OFFSET_HIGH is taken just before the strobe, where the threshold is measured, and V_HOLD_STEP_HIGH from there to the held level.

Low-gain hold starts from the previous row
   C_HL starts every sample from the previous row's level. A static low-gain row read 0.8 mV lower after a dark row than after a like row at tt, against 0.25 mV that the stage's time constant explains. Every low-gain reading of ``model_blocks.sp`` is taken after a row with the same low-gain level.

Low-gain sample after a clipped high-gain reading
   The first ``signoff sim signoff/column.toml model --corner ss_cold`` read every low-gain row 7.7 to 15.8 mV below the column, error_pct 3.15% against 2%. As ``ovf`` opens the column steps up from the clipped high-gain level, which kicks the summing node through C_S, and at ss_cold the OTA had not recovered when HL opened (the summing node 2.6 mV off for 3.6 nA, scratch copy of the column deck). A closing HL that shares the output's level with C_HL did not explain it, since in a block row the output was only 33 mV above C_HL's old level while the low-gain reading came 3.5 mV high at tt and 12.6 mV at ss_cold. The error was nearly the same (15.5, 15.8 and 15.3 mV) for 3.6, 8.4 and 14.4 nA, although the step shrinks as the light grows, so the kick saturates as the OTA slews, and a kick in proportion to the step, taken from one row, read 9.4 mV high at ss_cold. The model starts the low-gain sample V_KICK_LOW tanh(KICK_LOW step / V_KICK_LOW) above C_HL's old level, from two rows whose column falls 0.1 V and the high-gain swing at out below the low-gain level before ``ovf`` opens. The largest error at ss_cold fell to 5.4 mV.

Low-gain time constant and the charge after the stage's reset
   With the stage reset between the samples, the kick of the share no longer reaches C_HL and was dropped from the model. A time constant taken from a ramp row, as before, gave 1.93% at tt and 3.25% at ss_cold, and the model read up to 16 mV above the transistors at ss_cold over the whole low-gain range (``signoff sim signoff/column.toml model`` at each corner). C_HL settles from the previous row's level, so TAU_LOW now comes from the step of the first lit row after a dark one. The charge collected after the stage's reset reaches the reading through C_S as well as C_L, and G_DRIFT, measured on a row whose column falls after the reset, is 0.87 at ss_cold rather than the 1.0 that C_S = C_F would give. The agreement became 0.73, 1.06 and 0.92% at tt, ss_cold and ff_hot.

Top of the stage held from the bottom
   The first block run with two rows at the bottom left the column at 0 V through the second row's reset, so C_L held 0 V as its reference and V_STAGE_TOP came out at 0.634 V at ss_cold, which read every low-gain row of the model's sweep at 0.634 V. The second row now starts from the reset level.

Time step too small in the model's sweep
   The first ``model`` run at ff_hot stopped at 113.8 us with a time step too small on ``vrst``, in the row at ten times the low-gain well as the photodiode went below vss. A 2 ns step, chgtol = 1e-16 and abstol = 1e-13 each failed at the same point in the whole deck, and itl4 = 100 and xmu = 0.4 in a copy with that row alone. ``model_sweep.sp`` runs at trtol = 3, which ran every row at the three corners.

Decks run outside signoff
   Without the ``.spiceinit`` that signoff writes into its run folder, the same ``model_blocks.sp`` put the column at 1.333 V at reset against 1.267 V under signoff at tt. Scratch copies of a bench are run with that file in their folder. The scratch figures of the first three entries above were taken without it, at the higher column level, and the parameters and agreement above were all taken under signoff.

Layout
------

The cells are drawn by ``layout/core.tcl`` (``make layout``), which prints Magic's full-rule count for each cell. The KLayout deck and LVS ran through ``signoff run CONFIG --only drc,lvs`` on a scratch analog configuration of ``pixel`` and ``trim_dac``, and ``signoff extract CONFIG pixel`` gave the wiring capacitance. The ``trim_dac`` bench ran on the extracted array through ``signoff sim CONFIG trim_dac --corner tt`` on a scratch configuration that takes ``pixel`` and ``trim_dac`` from their layouts, with a copy of the deck that includes ``spice/core.sp``. ``doc/layout_core.png`` is drawn by ``$PYTHON_EXE tools/layout_png.py build/layout/core.gds doc/layout_core.png``.

The comparator is a cell of its own, drawn from a table of the schematic's device sizes at the top of its section of the script. From its bottom edge, where its ports are, it holds the logic (the NAND latch, the cmp and cal inverters and the input switches), the latch with its resets, the NAND gates of each output with ``cmp`` and the pull-ups outside them, the bus of raise and lower to the trim array between two vss shields, the input pair interdigitated between dummies (D A B B A D, each unit 8/0.5 um) with C1 and C2 on either side, the tail switch, the tail source as 39 units turned on their side in three rows, with M1 at the centre and a dummy at each end of the middle row, and the gate capacitors C3 and C4 side by side above it, with their bottom plates joined on the axis. The gate resistors R1 and R2 are single straight strips along the two outer edges, from the height of the input switches up to the top plates, so that neither has a bend. The left half carries raise, outa and gate_in and the right half lower, outb and gate_ref. Raise and lower leave on two parallel tracks of equal length that run on into the trim array's lanes. The comparator was checked alone through ``signoff run CONFIG --only drc,lvs`` and ``signoff extract CONFIG comparator`` on a scratch configuration of ``comparator``, and the core the same way on one of ``core``. Capacitances below are the sums of the extracted capacitors on a net. The ``trim`` bench ran on the drawn core through ``signoff sim CONFIG BENCH --corner tt --samples 0`` on a scratch configuration that takes ``pixel``, ``comparator`` and ``trim_dac`` from their layouts or from their schematics, with a copy of ``benches/trim.tcl`` that includes ``spice/core.sp``.

``cmp`` reaches the strobe halves of the NAND gates on a metal4 bus under the logic rows and metal3 drops at either end, so both halves see the same wiring.

The spare unit's switch to lower has its body on vdda, so it sits in the n-well of the unit sources of its column, and the switch to vss and the tap on the unit node keep a well of their own beside it. Its drain crosses to the lower bus on metal4.

``signoff extract signoff/core.toml core`` gives this wiring on the comparator's nets (in and ref are the core's cin and vthr):

=========================  ==========  ==============================================
Net                        Wiring fF   Largest parts
=========================  ==========  ==============================================
raise, lower               83.0, 82.6  26.6 between them, 23.7 of it in the trim array
outa, outb                 6.48, 6.52  1.33 and 1.35 to cmpb, 0.28 each to cmp
gate_in, gate_ref          26.0, 26.5  21.1 and 21.7 to vss
in, ref                    1.73, 4.04
common                     26.1        12.2 to vss, most of it the pair's well
=========================  ==========  ==============================================

The gate lines lie below the pair, gate_in nearer to the drain line of lower, so gate_in couples 0.22 fF to lower and gate_ref 0.13 fF to raise, against 0.92 and 0.88 fF to their own drain nodes.

Devices placed by their bounding box
   A device drawn with its top gate contact only is centred on its bounding box, so its gate sat 0.155 um below the point where it was placed, and the wire to the follower's gate left a met1.2 notch. Every device now has both gate contacts, so that it is symmetric, and is placed by its cell origin with ``getcell``. The wires from the drains then leave sideways before they turn, because a straight drop passed 0.015 um from the bottom gate contact (18 met1.2 errors in the pixel).

Overflow stack beside the capacitor
   The via stack from the overflow switch to the top plate had its metal3 0.48 um from the capacitor, against 1.34 um (capm.11), and its metal3 pads were below the 0.24 um2 minimum (met3.6). The stack sits outside the bottom plate, with 0.5 um square pads.

Thick-oxide marker too narrow on the pixel's substrate ring
   The kit's thick-oxide substrate ring has 0.17 um of diffusion, so the marker that Magic grows around it was 0.54 um wide. The KLayout deck gave hvi.1 (0.6 um) on the pixel. Diffusion strips on both sides widen the ring to 0.29 um.

Photodiode wiring under the bottom plate
   With the switches under the overflow capacitor, the pd wire ran under its vss bottom plate, and extraction gave 3.25 fF from pd to vss. The photodiode and the switches now sit beside the capacitor, which leaves 2.35 fF on pd, against about 10 fF of photodiode and follower gate.

Steering wells too close
   The kit's pfet draws its n-well over both gate contacts, 1.42 um tall. At a row pitch of 2.2 um the wells of two steering pairs were 0.78 um apart, and ``make layout`` gave 232 nwell.2a errors. The rows are 2.7 um apart.

Unit sources tapped at one end
   The 16.6 um diffusion of a unit source had an n-tap at its source end only, so its far end was beyond 15 um (60 LU.3 errors). Every unit column has a tap strip at both ends.

Via landings on the buses
   Square 0.5 um metal3 landings on buses 0.75 um apart broke met3.2 (326 errors). The landings are 0.38 by 0.64 um, which keeps the metal3 area.

Unused gate contacts below the metal1 area
   The steering switches' unused gate contacts are 0.29 by 0.23 um of metal1, below the minimum area (192 met1.6 errors). They are grown to 0.29 by 0.29 um.

Centroids off in microns
   The gaps beside the three unit columns hold 8, 12 and 11 buses, so the columns were unevenly spaced. The map was common-centroid, but in ``build/layout/trim_dac_placement.txt`` the centroids of groups 4, 8 and 16 lay 0.75 to 1.1 um right of unit 1. Every column now has the pitch of the widest gap (33.7 um with its shield), and all five centroids fall on unit 1.

Code edges coupled into ib
   With the extracted array in the ``trim_dac`` bench (pixel and trim array from their layouts, bias and comparator from their schematics, no mismatch), the DNL was 0.074 LSB at tt against 0.008 LSB on the schematic, all of it at the major carry. The level falls slowly after each code edge: held 4 us a code, the DNL was 0.029 LSB, and with the wiring capacitance to ib taken out of the extracted netlist it was 0.008 LSB again. The largest part was 0.83 fF from the trim4b bus, the last bus of its gap, to the unit gates of the next column 2.6 um away, so that each edge of trim4b stepped the ib node of about 2.4 pF, which recovers only through the bias diode.

Gate buses moved next to the steering pairs
   Putting the gate buses first cut that DNL to 0.038 LSB, but the raise track then crossed every gate bus, and raise carried 94 fF of wiring against 75 fF on lower (61 and 60 fF before), an imbalance at the comparator's integrating nodes. The buses keep their order (raise and lower first), and a vss shield closes each gap next to the following column. The DNL is 0.024 LSB at tt and 0.023 LSB at ss_cold and ff_hot, with 61.8 and 60.6 fF of wiring on raise and lower.

Script errors ended in success
   Magic reports a Tcl error in a batch script and still exits with 0. The script catches every error, and a cell with any full-rule error, and exits with 1. ``make layout`` closes Magic's stdin so that it cannot wait at its prompt.

Ports shorted through the vss rail
   The first vss rail of the core ran along the substrate ring on metal1 across the col wire, and LVS of the core reported vss and col shorted. The rail now starts right of the pixel's wires.

GDS written nowhere
   A loop variable named ``out`` in the comparator's section replaced the output folder. Magic printed "Cannot open outb/comparator.gds to write GDS-II stream output", went on, and ``make layout`` ended with success. Every cell is written by a step that fails when its file is missing.

Tap strips and gate contacts of the comparator
   The first ``make layout`` of the logic rows gave 16 li.5 errors at the ends of the tap strips, whose local interconnect must pass the contacts by 0.08 um in one direction, and 54 met1.6 errors on gate contacts of 0.29 by 0.23 um. The strips' local interconnect is longer, and every gate contact is grown outward by 0.06 um.

Reset gates next to the latch's substrate tap
   The top gate contacts of the latch's nmos were 0.185 um from the tap under the vss rail, against 0.235 um (24 errors of licon.9 and psdm.5a). The rail sits 0.1 um higher.

Pair gates on the wrong side of the switches
   The first ``signoff extract`` of the comparator found the gates of the pair on in and ref, because the stacks up to the pair were taken from the switches' input side. They now leave from inside and refside.

cmpb beside outa only
   With cmpb along one edge of the latch's channel, extraction gave 1.03 fF from cmpb to outa and 0.50 fF to outb. cmpb now runs along both edges with the cross-coupled tracks between, and the two are 1.31 and 1.33 fF, with 5.35 and 5.36 fF in all on outa and outb.

Lower bus next to the reset gates
   The bus of lower ran 0.6 um above the latch's vss rail, over the contacts of the reset gates on cmpb. Extraction gave 0.96 fF from cmpb to lower against 0.68 fF to raise, 0.27 fF of it on the lower bus, and in the ``trim`` bench at tt the untrimmed threshold error was 2.55 mV against 0.83 mV with the comparator's schematic in the same core (0.91 mV with those capacitors taken out). vss shields on metal2 below and above the bus bring the two to 0.73 and 0.68 fF and the error to 2.19 mV. The search trims it to -0.36 mV.

Trim step with the drawn comparator
   In the ``trim`` bench at tt the step is 2.67 mV with the drawn comparator, against 2.37 mV with its schematic in the same core and 2.28 mV on the schematic alone. About half of the rise comes from the 18 fF that extraction puts on common, 9.0 fF of it the pair's own n-well to the substrate, which the schematic's body connection requires: with common's extracted capacitors taken out the step was 2.50 mV. This is not fixed in the layout, and the step is left to the comparator's sizing.

Resistor implant missing from the stream
   The first ``signoff extract CONFIG comparator`` of the gate resistors found two res_generic_po and no res_high_po, because the GDS had no RPM layer. Magic leaves RPM out of a GDS written after a full-rule check or after an earlier GDS write of the same session, until a check in the fast style has run, and ``write_gds`` now runs one first. The same fault had left the HVNTM over the pixel's native follower out of ``pixel.gds`` (4.93 um2 of HVNTM against 6.43 um2 now), which neither the KLayout deck nor LVS reported.

Gate capacitors next to the vss spine
   The first ``make layout`` with the gate capacitors gave 3 errors on the comparator. The metal3 spine that brings vss up to their bottom plates ran 0.79 um from the capacitor against 1.34 um (capm.11), and the metal4 links from the input switches ended on the resistors' drops and left notches (met4.1). The spine sits 1.35 um outside the widest row, and each link runs on across its drop.

Gate feed on the wrong line
   ``signoff extract CONFIG comparator`` then found M5's gates on a net of their own, because the drop from C4 ended at the height of the gate_in line. Each drop now ends on its own line.

Outer pair units without drains
   With four units to each input device (a trial edit of ``pair_units``), LVS counted 9 pfet_01v8_lvt against 7, because the drain lines stopped at the integrating nodes' columns (5.1 um from the axis) and missed the outer units' drains at 6.0 um. The drain lines now reach the outermost drains. Pairs from 8 to 24 um wide, with L of 0.5 or 1 um and 1 to 4 units, and latch PMOS of 1 to 3 um, each pass Magic's rules and ``signoff extract`` of the comparator against a netlist edited to the same sizes.

Logic
-----

The calibration logic was checked with ``tclsh tests/logic/icarus.tcl cal_logic_tb failures clocks`` and the stock flow with ``tclsh flow/cal_flow.tcl``, or with the flow's ``make`` run by hand into a scratch folder before the script existed.

Bridges into the logic
   In a first run of the logic through d_cosim, ``cal`` fell 11 clocks after it rose instead of 22. The adc_bridge had 0.6 V and 1.2 V as its thresholds, so each clock edge passed through the unknown state, and Icarus took 0 to X and X to 1 as two rising edges. The bridges into the logic now switch at half the supply with no band between. In the first clean-clone run of CI, whose folder name had capitals, Icarus could not open the compiled logic, because ngspice lowers the case of the string in the d_cosim model line, so both benches name it from the deck's own folder (``benches/logic_loop.tcl``). A ``>`` inside a ``let`` of the control block is taken as an output redirect, which stopped the first ``cal_replay`` deck and left an empty file named ``supply`` in the project's root; comparisons in control blocks use ``gt`` and ``lt``. ngspice also hung on a second ``tran`` after ``reset`` with d_cosim in the deck, so ``cal_replay`` runs the search as one transient and measures the threshold in a second deck without the logic, whose kit devices are instantiated in the same order and so draw the same mismatch. Over the five samples at ss_cold and at ff_hot, the logic's code equalled the code of ``trim``'s own search in six and differed by one in four (``signoff sim signoff/column.toml cal_replay --samples 5`` against S3), which the two searches' different strobe timing can explain; every replayed threshold lay within -1.45 and +1.08 mV.

Model decided nothing
   The first run of the bench ended every case with the trim at X (failures = 142), because the model gave ``gain`` X at every strobe. Icarus 13 returns 1 from ``$isunknown`` of a concatenation such as ``{trim, spare}`` even when every bit is known. The model tests each signal on its own.

Signal gate still moving at the first strobe
   ``cal`` switches the comparator's signal input from the stage output to V_THR, and the gate follows through 50 kOhm and 400 fF (20 ns). The model takes its input as the strobe rises, and the bench holds the signal input at the dark level of 0.40 V during the search. With the first strobe one clock after ``cal`` rose, the gate was still 0.86 of a step below V_THR, and the case with an offset of 0.3 step ended at code 15 with -0.7 step left instead of code 16. The first strobe comes three clocks after ``cal``, which passes every case, and the case ``near_first_level`` (0.45 step) fails with one clock.

Row strobes before the signal settled
   The bench's first check of the trimmed threshold moved the signal input 0.6 step to either side of V_THR one clock before a ``cmp_in`` strobe, and 39 cases read ``gain`` 0 on the side above, because the gate had not settled from 0.40 V. The bench waits three clocks after it moves the signal input.

Hold buffers from the clock uncertainty
   The first run of the flow placed 76 repair buffers, 62 of them for hold at 58 endpoints, in a design of 27 flip-flops. The worst hold slack before repair was -0.356 ns, at the reset pin of a settle counter flip-flop, with data and reset pins of the synchronisers and the state among the rest. The SDC's single ``set_clock_uncertainty`` of 0.5 ns applied to hold as well, which no clock-to-output of a flip-flop at the fast corner covers with the flow's margin of 0.2 ns. The SDC gives 0.5 ns for setup and 0.05 ns for hold, and the flow places 19 repair buffers, 5 of them for hold, with a worst hold slack of 0.243 ns against the margin of 0.2 ns.
