# wardlightcolumn

wardlightcolumn is one column of a wide-dynamic-range machine-vision image sensor, designed at transistor level on the SkyWater SKY130 kit (sky130A). A 3T pixel integrates on its photodiode junction until the charge spills over a barrier into a lateral overflow capacitor (cap_mim_m3_1, about 400 fF), which extends the full-well charge more than tenfold over the plain pixel. The column reads each row twice through a switched-capacitor double-sampling stage, once at high gain from the photodiode alone and once at low gain after the photodiode has shared its charge with the overflow capacitor. A StrongARM saturation comparator with a 5-bit current trim picks the reading, and a two-stage Miller buffer drives it off the column into 2 pF.

```
            VDDPIX 3.0-3.6 V                            |              VDDA 1.62-1.98 V
 pd -> [pixel: PD, RST, OVF + C_OF, SF, SEL] -> col --||-- C_S, C_L -> [OTA stage: C_F, C_O, AZ] -> C_HH / C_HL -> mux -> [buffer] -> out
                  col <- [column source] <- [bias] -> ib_ota, ib_buf, ib_cmp, ib_trim  |                     +-> [comparator + trim] -> gain
```

The photodiode and C_OF are hard-reset to `vrst` through RST and a fully open OVF. During integration OVF sits at the barrier level `vovb`, and charge beyond the photodiode's swing to the barrier spills into C_OF. The stage is an inverting charge amplifier with C_S = C_F, so its output rises above `vrefs` by as much as the column falls. C_S holds its reference after RST has opened, so the photodiode's reset kTC and RST's feedthrough cancel in the high-gain reading, which is held on C_HH. A column clamp keeps that reference near the reset level when bright light discharges the photodiode first. OVF then opens fully, the photodiode shares its charge with C_OF, the stage is reset, and the low-gain reading is taken against the reset level that a second input capacitor, C_L, held while RST still held the photodiode. It is held on C_HL, lifted by C_O to start just above V_THR. The selected output is a rising knee, high gain from 0.40 V to V_THR and low gain from V_THR to 0.90 V full scale. The comparator decides on the high-gain reading against V_THR while the OTA still drives it, and its latched flag `gain` steers the mux.

## Results

All figures are from one run, S8: `.ci/run` on a clean clone of commit 95b695c, 2026-12-26, which ran the measurement tests (197 passed, 0 failed), `signoff run signoff/column.toml` and `signoff run signoff/core.toml`, and took 1564 s on 8 cores. Both ended SIGNOFF PASS. The core (pixel, comparator and trim array) was simulated from its extracted layout in every bench of the column except `read_noise`, which the specification defines on the schematic. Every other block is simulated from its schematic, and the calibration logic from its RTL in Icarus, inside ngspice through d_cosim where it acts on the transistors. "Worst" is the worst value over the corners tt, ss_cold and ff_hot, and over the fixed-seed mismatch samples where the row has them (20 for the trim rows, 5 for the decision and replay rows, 2 for the start-up rows). The limits are the specification's, except the rows marked as the project's own.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| row_cycle_typical, smallest rise dim to mid to saturating at tt | at least 10 mV | 273.2 mV | tt | extracted core, logic in the loop |
| row_cycle, the same at every corner | at least 10 mV | 271.3 mV | ss_cold | extracted core, logic in the loop |
| gain_select, high gain for dim, low gain for mid and saturating | 1 | 1 | every corner | extracted core, logic in the loop |
| supply_current, both supplies at tt | at most 60 uA | 50.4 uA | tt | extracted core |
| full_well_ratio, low-gain over high-gain full well | at least 10 | 13.5 | ss_cold | extracted core |
| gain_ratio (stretch) | at least 16 | 32.8 | ff_hot | extracted core |
| threshold_error_trimmed | within 5 mV | -3.10 mV (-3.10 to 0.62) | ff_hot | extracted core |
| threshold_error_untrimmed (stretch, printed) | within 5 mV | -28.6 mV (-28.6 to 19.0) | ff_hot | extracted core |
| trim_matching, largest DNL of the trim | at most 0.5 LSB | 0.227 LSB | ss_cold | extracted core |
| buffer_settling, 0.1% of a 0.5 V step into 2 pF | at most 1000 ns | 497 ns | ss_cold | schematic |
| buffer_stability, phase margin | at least 55 deg | 65.4 deg | ff_hot | schematic |
| ota_stability, phase margin | at least 55 deg | 73.7 deg | ff_hot | schematic |
| bias_startup, column current after start-up | at least 1 uA | 2.96 uA | ss_cold | schematic |
| read_noise at high gain, estimate from .noise | at most 700 uV | 480 uV | ff_hot | schematic |
| model_agreement, model against transistors over the sweep | at most 2% of full scale | 1.06% | ss_cold | model against extracted core |
| dynamic_range (stretch), low-gain well over the noise floor | at least 86 dB | 85.1 dB | ff_hot | model |
| calibration_bench, failures of the logic's bench | 0 | 0 |  | RTL |
| calibration_clocks | at most 40 | 37 |  | RTL |
| calibration_reset, unknown outputs after reset | 0 | 0 |  | RTL |
| calibration_setup_slack, routed, slow and fast with 5% derate | at least 0 ns | 9.315 ns |  | routed logic |
| calibration_hold_slack | at least 0 ns | 0.243 ns |  | routed logic |
| calibration_route, DRC violations and unrouted nets | 0 | 0 |  | routed logic |
| switch_rise (own), rise across the switch-over, between rows at 0.9 and 1.1 times the switch-over current | at least 0 mV | 43.8 mV | ss_cold | extracted core, logic in the loop |
| switch_select (own) | 1 | 1 | every corner | extracted core, logic in the loop |
| saturation_select (own), ten times saturation | 1 | 1 | every corner | extracted core, logic in the loop |
| saturation_full_scale (own), output over 0.90 V there | at least 0 mV | 241 mV | ss_cold | extracted core, logic in the loop |
| dim_after_saturation (own) | within 5 mV | -1.87 mV (-1.87 to -1.33) | ff_hot | extracted core, logic in the loop |
| high_dark_after_saturation (own) | within 5 mV | -0.34 mV (-0.34 to 0.00) | ss_cold | extracted core, logic in the loop |
| low_dark_after_saturation (own) | within 5 mV | 1.31 mV (0.18 to 1.31) | ss_cold | extracted core, logic in the loop |
| hold_at_full_scale (own), 0.90 V held from below and above | at most 1 mV | 0.28 mV | ss_cold | schematic |
| trim_step (own), threshold step of one code | at most 2.5 mV | 2.16 mV | ff_hot | extracted core |
| decision (own), every firing from 0.1 to 30 mV either side resolved the right way | 1 | 1 | every corner | extracted core |
| decision_time (own), longest strobe to resolved latch | at most 50 ns | 37.3 ns | ss_cold | extracted core |
| decision_time_small (own), the same at 0.1 mV | at most 50 ns | 37.3 ns | ss_cold | extracted core |
| gain_latch (own), the flag the same at step limits of 5, 2 and 0.5 ns | 1 | 1 | every corner | extracted core |
| replay_error (own), threshold at the logic's code on the transistors | within 5 mV | -1.81 mV (-1.81 to 1.04) | ss_cold | extracted core, RTL through d_cosim |
| replay_clocks (own) | at most 40 | 35 | every corner | extracted core, RTL through d_cosim |
| startup_error (own), threshold after a start-up with VDDA first and VDDPIX 10 us late, the search from the bias block's bias_ok | within 5 mV | -1.80 mV (-1.80 to -0.10) | ff_hot | extracted core, RTL through d_cosim |
| startup_clocks (own), from the first clock edge after bias_ok | at most 40 | 34 | every corner | extracted core, RTL through d_cosim |
| bias_ok_low (own), low until both supplies are in range, both orders, ramps of 1 us, 10 us and 1 ms | 1 | 1 | every corner | schematic |
| bias_ok_high (own), high level over vdda | at least 0.9 | 1.00 | ff_hot | schematic |
| bias_ok_rise (own), from both supplies in range and the bias settled to bias_ok | at most 100 us | 70.4 us | ss_cold | schematic |
| vddpix_threshold (own), rising VDDPIX threshold of bias_ok | 2.85 to 2.95 V | 2.896 V (2.896 to 2.903) | ff_hot | schematic |
| vdda_threshold (own), rising VDDA threshold of bias_ok | 1.55 to 1.60 V | 1.568 V (1.568 to 1.576) | ss_cold | schematic |
| reference_start (own), the bandgap's start-up from zero, both supply orders | at most 25 us | 18.4 us | ss_cold | schematic |
| reset_step_rejection (own), high-gain reading's move over a charge step on the photodiode after RST opens | within 0.1 | 0.040 (0.019 to 0.040) | ff_hot | extracted core |
| dark_offset (own), high-gain dark reading at out less vrefs | within 20 mV | 7.4 mV (3.1 to 7.4) | ff_hot | extracted core |
| black_sun_select (own), low gain at the mid and saturating currents and at 100 and 1000 times the low-gain well | 1 | 1 | every corner | extracted core |
| black_sun_full_scale (own), output over 0.90 V at 100 and 1000 times the low-gain well | at least 0 mV | 255 mV | ss_cold | extracted core |
| core: trim_matching_core (own) | at most 0.5 LSB | 0.227 LSB | ss_cold | extracted core |
| core: trim_centroid (own), binary group centroids from the array's centre | at most 0.1 um | 0.00 um |  | layout |
| core: trim_gradient (own), DNL of a 1%/um gradient | at most 0.01 LSB | 0.000 LSB |  | layout |
| core: DRC (KLayout on one thread, Magic) and LVS | 0 errors, match | 0 errors, match | | layout |
| planted faults: a trim unit off the centroid, one trim bit's gates swapped (core); C_OF at a tenth, the logic's strobe not substituted (column) | caught | 4 of 4 caught | | |

The wells that `row_cycle` measured at its own corner in S8, and from which it set its dim, mid and saturating currents, were 8.3 fC and 130 fC at tt, 11.3 fC and 152 fC at ss_cold, and 5.4 fC and 113 fC at ff_hot. The calibration logic's search in the settling row left code 15 at every corner. The row cycle at tt read 0.403 V at dark, 0.432 V dim, 0.763 V mid and 1.036 V saturating, with `gain` low for dim and high for mid and saturating, and the low-gain reading started at 0.627 V at dark. The supply current was 36.9 uA at ss_cold and 71.0 uA at ff_hot. The read noise at tt was 430 uV, of which the column gives 176 uV, the opening of AZ 169 uV, the high-gain hold 143 uV and the buffer 324 uV. The trim searches ended between codes 6 and 31, with steps from 1.18 to 2.16 mV, the replayed searches between codes 6 and 21, and the start-up searches between codes 17 and 20, with `bias_ok` 55 to 86 us after VDDPIX was up. `bias_reference` put the rising thresholds at 2.896 to 2.903 V on VDDPIX and 1.568 to 1.576 V on VDDA, with delays of 49 to 70 us after them. In `reset_sample` a charge step of 21 to 24 mV on the photodiode moved the high-gain reading by 1.9 to 4.0% of it, and the bright rows read low gain with their high-gain readings at least 111 mV above V_THR. The model's noise floor at tt is 38.8 electrons of read noise and 0.85 electrons of the photodiode's reset kTC (1.9% of its 44.3 electrons, which the reference after RST leaves), against a low-gain well of 808,000 electrons.

Findings of S8 that stand open:
- The dynamic range, a stretch row, is 85.1 dB at ff_hot against 86 dB, and 86.4 and 87.9 dB at tt and ss_cold. The noise floor is now the read noise, of which the buffer gives three quarters in power.
- One trim search of the 60 ended at code 31, at ff_hot, where that sample's untrimmed threshold was -28.6 mV; its trimmed error was -3.10 mV against 5 mV. The trim range covers the offsets of S8 with little to spare.
- The hold slack of the routed logic is 0.243 ns.
- `make crossings` (doc/crossings.rst, commit e32abfb, whose circuits are those of S8) met every row at every crossing but the low-gain hold error at 1.013 mV at ff, 85 C and both supplies low, against the project's own 1 mV. `bias_ok` and the start-up case now meet their rows at all six crossings, with thresholds of 2.890 to 2.906 V and 1.563 to 1.581 V. `row_cycle` and `model` are not benches of the crossings.
- CI took 1564 s in S8 and 1726 s in a second clean-clone run (S9, commit 2b2810d, whose change since S8 is docs and one shared log reader), within the 30-minute aim by one to four minutes. The trim rows' 60 runs are about 40% of the compute, and the decision rows' 15 runs about 20%.

The full list of what is not met or not built yet is `signoff/pending`, which CI prints.

## Blocks

| Block | Source | Supply | Design |
|---|---|---|---|
| pixel | xschem/pixel.sch | VDDPIX | 3 x 3 um pw2nd_05v5 photodiode, RST, OVF and SEL nfet_g5v0d10v5, nfet_03v3_nvt follower, C_OF 14 x 14 um |
| column_source | xschem/column_source.sch | VDDPIX | cascoded nfet_g5v0d10v5 sink, 4 uA, its bias through a 460 kOhm and 3.9 pF filter; the black-sun clamp, a copy of the pixel's follower and row select |
| bias | xschem/bias.sch | VDDPIX | beta multiplier with res_high_po and a start-up branch, cascode bias, sinks for the VDDA blocks; a bandgap of the vertical PNP with its own start-up, comparator supply detectors for VDDPIX and VDDA with hysteresis, a delay and a thick-oxide level shifter to VDDA for `bias_ok` |
| ota | xschem/ota.sch | VDDA | folded cascode, pfet_01v8_lvt pair, 20 uA |
| sampler | xschem/sampler.sch | VDDA | C_S = C_F = C_L = 0.62 pF, C_O 0.23 pF stepped from V_THR to vss, C_HH 1.47 pF, C_HL 1 pF, LVT transmission gates |
| buffer | xschem/buffer.sch | VDDA | two-stage Miller op-amp, nfet_03v3_nvt pair, 1.6 pF Miller capacitor, 18 uA |
| comparator | xschem/comparator.sch | VDDA | StrongARM with a 16/0.5 um pfet_01v8_lvt pair whose gates sit behind 50 kOhm and 400 fF, latch outputs completed by pull-ups once their NAND gates flip, NAND SR latch written only while the strobe is high, calibration input switch |
| trim_dac | xschem/trim_dac.sch | VDDA | 31 unit sources in groups of 1 to 16 and a spare unit, steered by PMOS switches |
| stage | spice/stage.sp | VDDA | ota and sampler |
| core | spice/core.sp, layout/core.tcl | both | pixel, comparator and trim_dac, drawn and extracted |
| column | spice/column.sp | both | every block with the estimated wire loads outside the core |

`xschem/trim_dac.sch` is generated by `tools/trim_dac_sch.tcl`. The netlists in `build/netlist` are made from the schematics by `make`.

## Layout

The core is drawn by `layout/core.tcl`, one Magic script that places the kit's own device generators and wires them by hand (`make layout` writes `build/layout/core.gds`). The pixel sits inside a thick-oxide n-well ring on VDDPIX and a substrate ring on vss, apart from the 1.8 V comparator and trim array. The comparator's input pair is interdigitated between dummies with its two integrating capacitors on either side, and its latch is mirrored about one axis, so raise and lower, outa and outb see equal wiring. The 32 trim units and the five units of their bias diode form a common-centroid array inside a ring of dummies, in which every binary group's centroid lies on the array's centre. `build/layout/trim_dac_placement.txt` lists where each unit was placed, and the `trim_placement` bench reads it.

![Layout of the core](doc/layout_core.png)

The picture was drawn from the GDS that `make layout` wrote at commit 4d5c918, the last change of `layout/core.tcl`, by `$PYTHON_EXE tools/layout_png.py build/layout/core.gds doc/layout_core.png`. The photodiode is covered by the generator's contact array and metal, which the electrical model of the pixel does not see. An optical pixel needs a diode contacted at its edge only.

## Ports of the column

| Port | Domain | Direction | Use |
|---|---|---|---|
| vddpix, vdda, vss | supply | | 3.3 V, 1.8 V, ground |
| rst, sel | VDDPIX | in | row driver, 0 or VDDPIX |
| ovf | VDDPIX | in | row driver, `vovb` (1.50 V) or VDDPIX |
| clamp | VDDPIX | in | column clamp against black sun, 1.16 V from clock 0 to 9, else 0 |
| vrst | VDDPIX | in | reset level, 1.5 V |
| pd | VDDPIX | in | photocurrent injection, benches only |
| az, hh, hl, lgo, lr | VDDA | in | column phases from the timing generator |
| cmp | VDDA | in | comparator strobe. In a sensor it comes from the timing generator through the calibration logic, which substitutes its own strobe while `cal` is high |
| cal | VDDA | in | connects the comparator's signal input to V_THR for trimming |
| trim[4:0] | VDDA | in | trim code, offset binary. A higher code raises the threshold by one step per code |
| spare | VDDA | in | high moves the threshold down by half a step. The search runs with it high and ends with it low, so that it rounds |
| vrefs, vthr | VDDA | in | dark level 0.40 V and threshold 0.60 V |
| out | VDDA | out | selected reading, 0.40 V at dark to 0.90 V at full scale |
| gain | VDDA | out | 1 when the high-gain reading was above the threshold, which selects the low-gain reading |
| bias_ok | VDDA | out | 1 once both supplies are within their ranges and the bias current has settled, from a thick-oxide level shifter in the bias block. The supply thresholds come from a bandgap of the vertical PNP on VDDPIX through comparators with hysteresis, at about 2.90 V and 1.57 V rising. The calibration logic waits on it; the column puts 20 fF of wire load on it |

The threshold is the stage output at which `gain` turns 1 at a strobe.

## Row cycle

One row is 100 clocks of 10 MHz. The photodiode integrates from clock 6, when RST opens. The high-gain reading counts the charge from its reference at clock 8 to the high-gain hold at clock 56 (4.8 us), and the low-gain reading the charge from clock 6 to the low-gain hold at clock 68 (6.2 us).

| Clock | Event |
|---|---|
| 0 | rst and sel high, ovf at VDDPIX, clamp on, lr high (C_L on the column), lgo low (C_O plate at V_THR), az still closed |
| 4 | ovf to `vovb` while RST still holds the photodiode |
| 5 | lr low, the reset level is held on C_L for the low-gain reading |
| 6 | rst low, integration starts |
| 8 | az opens, the level after RST opened is held on C_S for the high-gain reading |
| 9 | clamp off |
| 44 | hh closes, C_HH tracks the stage output |
| 53 | cmp rises and the comparator decides on the high-gain reading, cmp falls at 58 |
| 56 | hh opens, high-gain sample |
| 57 | ovf to VDDPIX, charge sharing |
| 58 | az closes, the stage is reset with the shared column on C_S |
| 61 | az opens |
| 62 | lr high (C_L plate back to the column), lgo high (C_O plate to vss) |
| 63 | hl closes |
| 68 | hl opens, low-gain sample |
| 69 | az closes until clock 8 of the next row |
| 78 to the next 44 | out valid, the mux follows `gain` |

The high-gain reading is referred to the photodiode after RST opened, so its reset kTC and RST's feedthrough cancel. The low-gain reading is referred to the reset level on C_L, because the charge collected before clock 8 sits on the photodiode alone and would be weighed by 1 / C_PD rather than 1 / (C_PD + C_OF). The clamp holds the column, and with it the high-gain reference, near the reset level when bright light discharges the photodiode before clock 8. The reasons for these clocks are in doc/design_notes.rst.

## Calibration logic

`rtl/cal_logic.sv` trims the comparator once after start-up, on the 10 MHz clock and from VDDA. After reset it holds the mid code 16 with `cal` and `spare` low and waits for `bias_ok`. Once `bias_ok` has come through its two flip-flops, the logic counts 10 clocks for the bias currents to settle, raises `cal` and `spare`, and runs the successive-approximation search of `benches/trim.tcl` from trim[4] down. Each bit is set, the comparator is strobed, and the bit is kept when `gain` comes back 1, which means that the threshold still lies below V_THR. `spare` and `cal` then fall together and the code is held until the next reset. The trimmed threshold holds near the temperature of the search. A search at one end of the temperature range leaves the threshold outside 5 mV at the other end, so the logic must be reset to search again after a large change of temperature. The search with the half step in and the held code without it round the threshold to the nearest code.

| Port | Direction | Sense |
|---|---|---|
| clk | in | 10 MHz, rising edge |
| rst_n | in | reset, low active. It clears the logic at once and is released on the second clock edge |
| bias_ok | in | high once both supplies and the bias are up. Asynchronous, taken through two flip-flops |
| gain | in | the comparator's latched flag, 1 when its input was above the threshold. Asynchronous, taken through two flip-flops |
| cmp_in | in | strobe from the timing generator, high active |
| cmp | out | strobe to the comparator: `cmp_in` while `cal` is low, the logic's own strobe while `cal` is high |
| cal | out | high during the search, which connects the comparator's signal input to V_THR |
| trim[4:0] | out | trim code, offset binary, 16 from reset until the search ends. A higher code raises the threshold by one step |
| spare | out | high during the search, which moves the threshold down by half a step. Low with the held code |
| trim_limit | out | high when the held code is 0 or 31, where the offset may lie beyond the range of the trim |

Each bit takes four clocks, and the logic's strobe is one clock wide:

| Clock | Event |
|---|---|
| 0 | the previous bit is decided and the next bit is set |
| 1 | strobe rises, one clock after the trim changed |
| 2 | strobe falls, and the first flip-flop takes `gain`, 100 ns after the strobe's edge against the comparator's 50 ns |
| 3 | `gain` reaches the second flip-flop, and the next clock starts the next bit |

The first strobe comes three clocks after `cal` rises, because the comparator's signal gate follows `cal` through 50 kOhm and 400 fF (20 ns). The code is held 35 clocks after `bias_ok` rises and 37 clocks after a reset is released with `bias_ok` already high, against 40. The settle count is the parameter `SETTLE_CLOCKS`, and up to 13 clocks fit the budget.

A search that loses `bias_ok` returns to code 16 with `cal` low and starts again, settle count included, once `bias_ok` is back. A loss of `bias_ok` after the search leaves the held code. The multiplexer passes `cmp_in` at whatever level it has when `cal` changes, so the timing generator must keep `cmp_in` low until `cal` has fallen.

`tests/logic/cal_logic_tb.sv` runs the RTL in Icarus against `tests/logic/comparator_model.sv`, a real-number comparator whose threshold is offset + step x (code - 16) - step/2 x spare with a step of 2^-9 V. The model samples its input as the strobe rises and resolves 40 ns later, and it counts as a violation a strobe within one clock of a change of the trim or of `cal`, a strobe that was low for less than one clock, and a change of the trim while the strobe is high. The bench runs 50 cases: offsets of both signs and unequal sizes across the range, 24 of them drawn with a fixed seed, offsets beyond either end, offsets exactly on a decision level, a late `bias_ok`, `bias_ok` lost during and after the search, a reset during the search, and a `cmp_in` pulse during the search. Each case checks the held code against the largest code whose threshold with the half step lies below V_THR, the flag, the five strobes of the search, the held code over 40 clocks, and two `cmp_in` strobes after the search on either side of the trimmed threshold. `tests/logic/cal_reset_tb.sv` checks every output for X or Z and for its reset value at 25 points, with `bias_ok` and `gain` unknown: in reset before the clock starts, after the release, and after a reset during the search.

`benches/cal_replay.tcl` runs the same RTL on the transistors. It compiles `rtl/cal_logic.sv` for Icarus and runs it inside ngspice through d_cosim, on the comparator of the extracted core with its real neighbours, so that every decision of the search comes from the transistor latch. The run starts from reset with `bias_ok` at 0.3 us and lasts until the code is held. The threshold at the code the logic left is then measured with the bisection of `trim`. The project's own rows replay_error (within 5 mV) and replay_clocks (at most 40) hold it at tt, ss_cold and ff_hot over five mismatch samples each.

`benches/startup_cal.tcl` is the whole circuit's start-up with VDDA first, on the same core and neighbours: VDDA ramps over 1 us, VDDPIX over 1 us from 11 us, a power-on reset releases the logic at 2 us, and the logic's `bias_ok` is the bias block's own output. Every trim current comes from the VDDPIX bias, so a search that ran before the bias was up would keep every bit. The run ends 1 us after `cal` falls, and at 200 us when it never does. The bench fails unless `bias_ok` rose once and stayed high and `cal` rose once, after it, and fell once, and then measures the threshold at the held code. The project's own rows startup_error (within 5 mV) and startup_clocks (at most 40, from the first clock edge after `bias_ok`) hold it at tt, ss_cold and ff_hot over two mismatch samples each. `row_cycle` also takes `bias_ok` from the column's bias block, which is high from the operating point on since its supplies are up, so its search follows the release of reset. `cal_replay` keeps a bench source on `bias_ok` at 0.3 us, so that its clocks count from a known edge.

The logic goes through the stock OpenROAD-flow-scripts on sky130hd (`flow/cal_flow.tcl`, with `flow/config.mk` and `flow/cal_logic.sdc`) on an 80 x 80 um die, with the ss 100 C 1.60 V and ff -40 C 1.95 V libraries as its slow and fast corners and 5% derates early and late. `rst_n`, `bias_ok` and `gain` are bounded by 10 ns to their first flip-flop and have no hold check. The script copies the sources beside the flow's outputs, under `build/flow`, or under the run's own folder in signoff, and reads the worst slacks from the flow's final metrics, the violations from the router's DRC report, and the unrouted nets from a count on the final database.

The figures below are from S8 (see Results).

| Bench | Figure | Value |
|---|---|---|
| cal_logic | failures | 0 |
| cal_logic | clocks, most from `bias_ok` or the release of reset to the held code | 37 |
| cal_reset | unknown_outputs | 0 |
| cal_flow | setup_slack_ns, on the 10 ns bound of the asynchronous inputs | 9.315 |
| cal_flow | hold_slack_ns | 0.243 |
| cal_flow | violations, routing DRC and unrouted nets | 0 |
| cal_flow | cells, without the tap cells | 153 |

`make logic` runs both Icarus benches and `make flow` the flow, which takes about 80 s on two threads. They need Icarus Verilog, Yosys with read_slang, and OpenROAD-flow-scripts under `$FLOW_HOME`.

## Building and sign-off

The project needs ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, xschem, Magic, Netgen, KLayout, Tcl 8.6, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The datasheet's curves need gnuplot. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make sim        # netlists and the core's layout, then one row cycle at tt with its readings and gain flags
    make layout     # the core's GDS under build/layout, with Magic's full-rule count of each cell
    make test       # netlists, layout, the measurement tests, signoff run on each configuration in signoff/, the pending list
    make crossings  # the shortest bench of each block at the crossings of the ranges, into doc/crossings.rst

`make test` is what CI runs, through `.ci/run`. `signoff/column.toml` simulates the whole column with the extracted core at tt, ss_cold and ff_hot. Its `row_cycle` runs the calibration logic's RTL inside ngspice through d_cosim: the logic trims the comparator in the settling row, and every later strobe of the timing generator reaches the comparator through it. `signoff/core.toml` checks the drawn core alone: DRC in KLayout and Magic, LVS, the trim matching on the extracted core, and the trim array's placement. Its planted faults are a trim unit drawn off the common centroid and the gates of one trim bit's steering switches swapped. The column's planted faults are C_OF drawn at a tenth of its area, which `full_well_ratio` catches, and a logic that no longer substitutes its own strobe during the search, which the logic's bench catches. `crossings/passives.toml` adds the corners with the passives against the transistors for `make crossings`, and CI does not run it.

## Documents

- doc/datasheet.rst: the datasheet, with minimum, typical and maximum over the corners and the source of each figure. Its curves are drawn by `tools/datasheet_plots.sh SPEC_DIR RUN` (gnuplot) from a sign-off run's bench folders.
- doc/design_review.rst: the failing cases found in the plan and in the first cut, and the test or run that covers each.
- doc/design_notes.rst: the design failures met while building, with their causes and fixes.
- doc/crossings.rst: the record of the last `make crossings`.
