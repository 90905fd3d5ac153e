Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix. The figures come from the runs made while designing, either ``signoff sim signoff/column.toml BENCH`` at one corner or scratch decks of one block, all on the schematic. The sign-off figures are in the README.

Pixel and bias
--------------

Column too high at dark
   With a 1/0.5 um native follower the column sat at 1.52 V, because the native device's V_GS at 4 uA is slightly negative, and SEL could no longer pass it. A 0.6/0.6 um follower puts the column at 1.21 to 1.27 V. The level moves steeply between L = 0.5 and 0.6 um.

Barrier too close to the reset level
   With ``vovb`` at 1.9 V the photodiode swing to the barrier was only 0.38 V at tt. At 1.75 V the swing was about 0.50 V at tt, but at ff_hot the high-gain reading clipped at 0.636 V, below V_THR, so rows between about 0.6 and 1.4 nA read a flat 0.636 V on high gain and the switch-over moved to 1.4 nA. The barrier level is 1.65 V, which in the sign-off run put the high-gain full well at 5.9 fC at tt, 8.5 fC at ss_cold and 3.6 fC at ff_hot, and the clip above V_THR at every corner. The barrier's V_T does not follow the hard reset, so the full-well ratio falls to 15.2 at ss_cold.

Start-up branch drew too much
   One 0.42/20 um pull-up drew 1.6 uA. Four in series draw 0.39 uA (the kit's models stop at L = 20 um).

Comparator and trim bias currents low
   Quarter-width mirror outputs gave 0.229 uA instead of 0.25 uA through the narrow-width effect. The outputs for ``ib_cmp`` and ``ib_trim`` are full-width devices four times longer.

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

Comparator and trim
-------------------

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
   At ff_hot, with the stage output 11 mV below V_THR at the strobe, both latch outputs sat at 0.74 V for the whole strobe in a copy of ``row_cycle``'s deck with a 0.49 nA row. That state is an operating point of the latch with the strobe high, but an unstable one. A transient started from it with the default trapezoidal method left it within 9 ns, and the same row decided within 10 ns with that method or with a 0.1 ns maximum step. Gear integration at the deck's 5 ns maximum step damps the latch's regeneration, whose time constant is about 1 ns. The comparator's benches keep the trapezoidal method. ``row_cycle`` still runs gear at 5 ns, and with the changes below it decided the row a tenth above the switch-over low at ss_cold with the stage output 19.6 mV above V_THR (``signoff sim signoff/column.toml row_cycle --corner ss_cold``). The same deck decided it high at a 0.5 ns maximum step.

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

Benches
-------

Metastable latch at the operating point
   The SR latch comes out of the operating point half way between the rails, and a single firing chattered and could leave ``gain`` at 1. The knee column of ``full_well`` runs a dark row first, so its latch is set before the knee row.

Switch-over rows missed the switch-over
   A switch-over current computed from the dark and dim readings put both rows on the low-gain side, because the comparator decides in place with its kickback and offset. ``row_cycle`` finds the current by bisection on a short run and places its rows a tenth below and above the bracket.

Threshold resolution of the trim bench
   With ``reltol`` at 1e-4 the integration error alone moved a measured threshold by up to 6 mV at ff_hot, so a search could end one code off and show 7.2 mV after trim. ``trim`` runs at ``reltol`` 1e-5, which agreed within 0.1 mV with a run at 1e-6 and a 0.25 ns step.

Time step too small at ten times saturation
   In one whole sign-off run the row cycle at tt stopped at 72.7 us with ngspice's "timestep too small" on the ``rst`` node, while the photodiode was being driven into forward bias by the row at ten times saturation. ``row_cycle`` integrates with ``method=gear``, which ran that row at every corner since.

Column settling after reset
   The column is still 12 mV from its final level 100 ns after RST falls, so the slope of the column against the photodiode is taken from clock 10.
