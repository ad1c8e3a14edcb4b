# Siclide

Siclide is a hard macro on SKY130 for the power-monitor channel of an optical-link transceiver. It is
a second-order, single-bit, continuous-time sigma-delta modulator run in sliding mode, with a
dead-zone clamp that keeps the loop stable at large inputs. It converts a 1.0 V peak differential input
at a 0.9 V common mode over a 20 kHz band from a 4 MHz clock (OSR 100), runs from 1.62 to 1.98 V over
-40 to 85 C, and powers down between telemetry bursts. Both integrating capacitors are tuned at every
wake-up against a replica integrator, so the loop's RC products hold their typical value at every
corner.

```
                 D1P/D1N                 D2P/D2N                D3P/D3N
             +-------------+         +-------------+         +-----------+
             |             |         |             |         |           |
VINP/VINN ---+--> integ1 --+-- X1 ---+--> integ2 ---+-- X2 --->  comp  ---+--+--> BS
             |   (a, C1)   |    |    |   (k, C2)   |         |  (c, FF)  |  |
             |             |    |    |      ^ ICLP/ICLN      +-----------+  |
             |             |    +----+--> clamp (U, d)                      |
             |             |                                                |
             +-------------+--------------- dac <---------------------------+
                                             ^ VREFP/VREFN
     bias: IB1, IB2, IBC, IBT      seq (SystemVerilog): PD, CLK, CMP -> RST, RST1, DV, CHG, TRIAL, TUNE
     tune: replica integrator, CHG and TRIAL -> CMP          TUNE[3:0] -> integ1, integ2
```

The first integrator sees only the input and its DAC, so it sets the DC mean. The second sums the
input, x1, its DAC and the clamp current, and the comparator subtracts a direct DAC term c that absorbs
the half-period delay of the retiming flip-flop. The derivation of every coefficient and component
value is in `doc/loop.rst`.

## Results

The table below comes from `.ci/run` on a clean clone of commit 140750f on 2026-12-26, with an
empty HOME, read from its run folders (`build/signoff/NAME/spec`). All five configurations ended
SIGNOFF PASS: `siclide` (41 of 41 rows, seven planted faults caught), `integ1` (one planted fault
caught), `integ2` (one planted fault caught), `comp` (one planted fault caught) and `dac`. In `signoff/siclide.toml` every
transistor bench simulated the first integrator extracted from its Magic layout (`doc/layout.rst`,
capacitance only) and the other blocks on the schematic, integ2 with the capacitance that its
extraction holds at the summing nodes and outputs (`integ2_wires`), with the kit's corner models, estimated wire
loads and junction areas. The block configurations simulate their own block extracted. Every block
bench and the model ran at the code that the tuning search chose at its corner. Corners: tt is 1.8 V
and 27 C, ss_cold 1.62 V and -40 C, ss_hot 1.62 V and 85 C, ff_hot 1.98 V and 85 C, with resistors
and capacitors high at ss and low at ff. Mismatch rows run 8 fixed-seed samples at tt.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| tuning code chosen / nearest | offset within 1 | 6 / 6 | 2 / 2 | 1 / 1 | 12 / 12 | transistors, extracted integ1 |
| a Ts at the chosen code, against 0.377 (%) | -6 to 6 | +0.56 | +0.34 | +0.75 | +0.65 | extracted integ1 |
| a Ts, 8 mismatch samples (%) | -6 to 6 | -3.29 to +0.68 | | | | extracted integ1 |
| k Ts at the chosen code, against 1 (%) | -6 to 6 | +1.89 | +1.21 | +0.80 | +1.94 | schematic integ2 with `integ2_wires` |
| input-referred noise, 20 Hz to 20 kHz (uVrms) | <= 30 | 15.4 | 14.4 | 17.6 | 15.9 | extracted integ1, .noise |
| 0.9 FS DC error (% FS) | <= 2 | 0.06 | 0.02 | 0.10 | 0.04 | extracted integ1 |
| 0.9 FS headroom to either rail (mV) | >= 150 | 706 | 567 | 558 | 648 | extracted integ1 |
| 0.3 FS DC error, 8 mismatch samples (% FS) | <= 1 | 0 to 0.10 | | | | extracted integ1 |
| 0 FS offset, 8 mismatch samples, untrimmed (% FS) | <= 1 | 0.01 to 0.10 | | | | extracted integ1 with the DAC, DC (`benches/offset.sp`) |
| active power at 0.3 FS (mW) | <= 1.7 | 0.903 | | | | extracted integ1 |
| power-down release to data-valid, 0.3 FS (us) | <= 10 | 7.50 | 7.50 | 7.50 | 7.50 | extracted integ1 |
| error after data-valid, 0.3 FS (% FS) | <= 2 | 0.02 | 0.10 | 0.04 | 0.04 | extracted integ1 |
| power-down release to data-valid, 0.9 FS (us) | <= 10 | 7.50 | 7.50 | 7.50 | 7.50 | extracted integ1 |
| error after data-valid, 0.9 FS (% FS) | <= 2 | 0.17 | 0.11 | 0.24 | 0.12 | extracted integ1 |
| power-down current (uA) | <= 1 | | | | 0.0048 to 0.0086 | extracted integ1 |
| integ1 phase margin, differential / common mode (deg) | >= 50 / 45 | 71.6 / 90.0 | 83.7 / 95.8 | 83.0 / 95.8 | 58.8 / 83.8 | extracted integ1 |
| integ2 phase margin, differential / common mode (deg) | >= 50 / 45 | 87.6 / 103.9 | 94.0 / 108.3 | 93.2 / 109.2 | 77.8 / 98.1 | extracted integ1, schematic integ2 with `integ2_wires` |
| bias start-up (us) | <= 2 | 0.45 | 0.74 | 0.48 | 0.20 | schematic |
| clamp threshold U | 1.2 to 1.4 | 1.30 | 1.33 | 1.31 | 1.28 | schematic |
| clamp gain d | 0.7 to 1.3 | 0.95 | 0.88 | 0.83 | 1.05 | schematic |
| clamp lock margin (DAC units) | >= 1.1 | 1.29 | 1.30 | 1.30 | 1.21 | schematic |
| clamp cascode bias margin (mV) | printed | 210 | 72 | 64 | 322 | schematic |
| comparator resolution of 1 mV (ns) | <= 20 | 0.81 | 1.33 | 1.07 | 0.74 | schematic |
| DAC switch resistance (ohm) | <= 150 | 91 | 110 | 95 | 77 | schematic |
| comparator offset, 8 mismatch samples, untrimmed (mV) | -58 to 58 | -2.5 to 6.5 | | | | schematic |
| sequencer testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | Icarus, model |
| sequencer route violations / setup slack / hold slack (ns) | 0 / >= 0 / >= 0 | 0 / 8.16 / 0.114 | | | | stock flow, sky130hd slow and fast |
| first integrator a Ts at code 6 (`signoff/integ1.toml`) | 0.30 to 0.53 | 0.380 | 0.309 | | 0.483 | extracted integ1 |
| second integrator k Ts at code 6 (`signoff/integ2.toml`) | 0.8 to 1.4 | 1.000 | 0.815 | | 1.266 | extracted integ2 |
| comparator resolution of 1 mV (`signoff/comp.toml`, ns) | <= 20 | 2.72 | 4.65 | | 2.24 | extracted comp |
| DAC switch resistance (`signoff/dac.toml`, ohm) | <= 150 | 91 | 111 | | 76 | extracted DAC |
| SNDR at -6 dBFS, lowest of four seeds (dB) | >= 74 | 78.5 | 77.7 | 76.6 | 76.1 | model |
| SNDR at 0.8 FS, lowest of four seeds (dB) | >= 65 | 80.7 | 80.2 | 80.8 | 79.4 | model |
| x1 RMS swing at 0.5 FS, 20 kHz, model against transistors (%) | <= 10 | 2.1 | 8.9 | 3.4 | 0.2 | model and extracted integ1 |

Every row is met. The goal of 77 dB at -6 dBFS on the lowest of four seeds is missed at ss_hot
(76.6 dB) and ff_hot (76.1 dB) with integ2, the comparator and the DAC on the schematic, and met at
every corner (77.1 to 77.4 dB) with all four blocks extracted (`doc/model.rst`, "Attempts at 77 dB"); the specification's 74 dB is
met with 2.1 dB to spare. The stretch rows (noise 15 uVrms, SNDR 80 dB) are missed. Offsets are
untrimmed. `make run` on a fresh clone of commit d5c9177 with an empty HOME built the RTL and the
layouts, ran `dc_0p3` at tt (mean 0.3, error 0 % FS, headroom 733.8 mV, 0.903 mW) and exited 0.

| planted fault | caught by |
|---|---|
| `bias_kick_on_vdd`: the bias start-up pull-down's source on VDD | `bias_startup` |
| `clamp_open`: half of the clamp's output on a misspelt net | `clamp_d_pos` |
| `integ2_half_c2`: the second integrator's units at half area | `tune_kts` |
| `integ1_miller_small`: integ1's Miller capacitors under-sized in the layout | `pm_dm1` |
| `seq_trial_order`: the search's trials run from bit 0 | `tune_ats` |
| `seq_short_settle`: data-valid one cycle short of the settling count | `seq_bench` |
| `dac_weak_selector`: the PMOS that passes VREFP to D1P drawn 1 um wide in place of 60 um | `offset_0fs` |
| `pair_drain_swapped` (`signoff/integ1.toml`): an input-pair drain strapped to the other side in the layout | LVS |
| `half_c2` (`signoff/integ2.toml`): every C2 unit at half area in the schematic and the layout script alike | `integ2_kts` |
| `comp_pair_crossed` (`signoff/comp.toml`): the last finger of the comparator's input pair strapped to the other gate in the layout | LVS |

The clean-clone `.ci/run` of commit 140750f behind the table ran alone on this machine's eight
virtual cores with an empty HOME and ended with exit 0 and every configuration SIGNOFF PASS, in
6171 s of wall time and 687 CPU-minutes of user time (41240 s), against the budget of 200. The
machine ran about 3.3 times slower than the one behind the earlier records: here a clean-clone run
of commit 1b6b23c, the circuits and benches before the offset bench and KLU, took 10513 s and 1262
CPU-minutes, where the same circuits (commit 92c460f) had taken 3255 s and 384 CPU-minutes there;
CI stopped the run of 108dc57, with the same circuits, at its limit of 7200 s. The offset row now
reads a DC bench in place of eight 68 us zero-input records (about 28 % of the 1b6b23c run), and the
DC records run with KLU, which kept the bits of every record judged (`doc/design_notes.rst`, "CI
past its time limit", "KLU judged against a halved step ceiling"). By the run folders of 140750f
(659 CPU-minutes in all), the benches of the specification's locked rows took about 84 % of the
siclide configuration's time (552 CPU-minutes), and its whole-circuit records among them (`dc_0p3`
on nine runs, `agree`, `dc_0p9`, `wake`, `pd_leak`) about 78 %. The budget is listed in
`signoff/pending`.

The second integrator, the comparator and the DAC are drawn too (`doc/layout.rst`). Each has its
own configuration (`signoff/integ2.toml`, `signoff/comp.toml`, `signoff/dac.toml`) with one row on
the block extracted, and `signoff/siclide.toml` still simulates them on the schematic, integ2 with
the capacitance that its extraction holds at its summing nodes and outputs
(`spice/integ2_wires.spice`), because all four extracted cost about 1.6 times the CPU of a
whole-circuit transient and CI is already over its budget. `make extracted` runs the whole sign-off
with all four extracted, outside CI. On commit 1f339b3 (the extracted circuit of a25199b) every row
that gave a value met its limit; the rows and faults whose runs timed out on the shared machine were
run again by hand (`doc/layout.rst`, "All four blocks extracted"). Extracted, k Ts lies within
0.7 % of its design value and the model's SNDR at -6 dBFS is 77.1 to 77.4 dB on the lowest of four
seeds, so the 77 dB goal is met there. This is listed in `signoff/pending`
(`project:blocks_extracted_in_whole_circuit`).

A later clean-clone `.ci/run` of commit b58f4da, which widened the clamp's PMOS bias units, missed
`swing_agreement` at ss_cold (10.05 %) and ended SIGNOFF FAIL (3068 s wall, 378 CPU-minutes). That
change was reverted, and a second try after the release on the first change of bit is recorded in
`signoff/pending` (`project:clamp_cascode_crossings`).

## Blocks

| cell | file | function |
|---|---|---|
| `integ1` | `spice/integ1.spice`, `layout/integ1.tcl` | first integrator (drawn): two-stage Miller OTA with CT CMFB, 100 k input and DAC resistors, C1 = 12.5 pF (0.70 + 0.0467 code) from 0.586 pF units, groups switched on their bottom plates |
| `integ2` | `spice/integ2.spice`, `layout/integ2.tcl` | second integrator (drawn): smaller OTA with a start-up guard on its output common mode, 500 k / 250 k / 500 k inputs, C2 = 5.25 pF drawn (0.70 + 0.0467 code) from 0.245 pF units, about 5.6 pF with the wiring under the plates, summing nodes brought out for the clamp |
| `integ2_wires` | `spice/integ2_wires.spice` | the capacitance that integ2's extraction adds at its summing nodes, for the benches that simulate integ2 on the schematic |
| `tune` | `spice/tune.spice` | replica integrator (integ1's resistor and unit, 14.5 + code units), threshold ladder on the references, StrongARM and latch; off in power-down |
| `clamp` | `spice/clamp.spice` | dead-zone transconductor: u/3 divider, degenerated pairs against a reference ladder, U = 1.3, d = 1 |
| `comp` | `spice/comp.spice`, `layout/comp.tcl` | comparator (drawn): summing divider for e - c y, StrongARM, SR latch, retiming flip-flop on the falling edge, the kit's hd cells placed from their own layouts |
| `dac` | `spice/dac.spice`, `layout/dac.tcl` | DAC (drawn): three break-before-make reference selectors drawn alike, with no reference wiring shared |
| `bias` | `spice/bias.spice` | beta multiplier with start-up and power-down, four 10 uA outputs |
| `siclide` | `spice/siclide.spice` | top wiring, estimated wire loads and the sequencer in co-simulation |
| `seq` | `rtl/seq.sv`, `flow/seq/` | wake-up sequencer with the four-trial tuning search, taken through the stock OpenROAD flow on sky130hd |
| `siclide_model` | `model/siclide.sv` | real-number model of the loop, with coefficients from the blocks at each corner |

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0.9 V common mode, 1.0 V peak differential full scale; resistive, so a source's resistance lowers the gain (`doc/datasheet.rst`, "Conditions of use") |
| VREFP, VREFN | in | DAC references, 1.4 V and 0.4 V |
| CLK | in | 4 MHz clock |
| PD | in | power-down, active high; must be high while the supply ramps |
| RST | out | integrator reset from the sequencer |
| BS | out | bit stream, high for y = +1, updated on the CLK falling edge |
| DV | out | data valid, from the sequencer |
| VDD, VSS | supply | 1.62 to 1.98 V |

The references and the input must stay below VDD + 0.3 V, also while the supply ramps.

## Power-down and wake-up

PD stops every current source, opens the reset switches, the DAC selectors and the clamp's ladder, and
gates the comparator's clock inside, while BS holds its last value. On release the sequencer passes PD
through two flip-flops, holds RST for 12 cycles while the bias settles and raises DV 16 cycles after
RST falls, about 7.5 us in all. The loop starts as a first-order one, and the first integrator's reset
(RST1) falls at the edge after that loop's first change of bit, from the third edge after RST's fall and
at the eighth at the latest, so that near full scale X1 starts where the running loop would have it
and X2 does not overshoot. The tuning search runs inside the
reset window and PD clears the code to 1000.

## Tuning

The loop's coefficients a Ts and k Ts are RC products of res_high_po and cap_mim_m3_1, which spread
over the corners. Each integrating capacitor is a fixed part of 15 units and binary groups of 1, 2, 4
and 8 units, so C(code) = C (0.70 + 0.0467 code) with code = TUNE[3:0], the same code in both
integrators. Every group, on or off, is discharged while RST is high.

The tune cell is a small integrator with the first integrator's resistor and MIM unit. In each trial it
integrates a reference difference for one clock period while CHG is high, then a StrongARM compares
its output with a tap of a ladder on the references, so the trial weighs R C(code) against a number
of clock periods. Its bank holds 14.5 units plus the trial code, half a unit less than the
integrators' 15, so the four trials end on the code nearest the ideal one rather than on a boundary.

| cycle after release (n) | sequencer |
|---|---|
| 1 | tune cell powered (tune_pd low) |
| 3, 5, 7, 9 | trial of bit 3, 2, 1, 0: the bit set in the search register, CHG high for one cycle |
| 5, 7, 9, 11 | CMP read: 1 keeps the bit |
| 11 | result copied to TUNE, tune cell off |
| 12 | RST falls (second integrator) |
| 15 to 20 | RST1 falls (first integrator): at the first edge from 15 on at which BS differs from its value at the edge before, at 20 at the latest |
| 28 | DV rises |


## Use

`signoff` is installed on the machine and is the project's sign-off tool. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make run` | the whole circuit at tt (`CORNER=...` for another) on the 0.3 FS input, printing its figures; builds the layout and the RTL first |
| `make test` | what CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, then `signoff/pending` |
| `make layout`, `make png` | the first integrator's layout from `layout/integ1.tcl`, and its picture |
| `make seq_tb`, `make seq_flow` | the sequencer's testbench and reset test, and its run through the stock flow |
| `make sweep-tsc`, `make sweep-tsc-tuned`, `make sweep-corners`, `make sweep-amplitude` | the model's joint sweep of a Ts and c over the untuned and the tuned spread, c over each corner's own coefficients with eight noise seeds, and SNDR against amplitude with and without the clamp |
| `make crossings`, `make cases` | the corner crossings and the listed whole-circuit cases |
| `make extracted` | the whole sign-off of `signoff/siclide.toml` with integ2, the comparator and the DAC extracted as well as integ1, on a copy of the committed tree (`sweeps/extracted.patch`), outside CI for its run time |
| `make offset-check` | the offset bench of `offset_0fs` against the zero-input whole-circuit record at tt, on the committed circuit and on a copy with a 4 mV offset planted at integ1's pair (`sweeps/offset_planted.patch`), outside CI for the record's run time |
| `make plots` | the datasheet's plots from the runs above |

The benches are plain ngspice decks under `benches/`, except the command benches. `tune`, `model`,
`agree`, `noise`, `stab1` and `stab2` (`tools/modelbench.py`) simulate through the sign-off's header
and netlist: `tune` runs the search (`benches/tune_search.sp`, the tune cell, bias and sequencer) and
then the first integrator's AC deck at the chosen code and its neighbours, the noise and stability
decks run at the code that the search chooses at the corner, `model` runs the search and then the
blocks at that code and the model with their coefficients, and `agree` takes the code that its own
whole-circuit transient chose and releases the model's integrators where the transient's RST and
RST1 fall. `dc_0p9` also prints the 0.9 FS wake-up figures, because its record starts from the
powered-down state, and `comp_offset` runs the comparator's offset search on the mismatch samples. `seq_tb` and `seq_flow` (`benches/logic/`) run the logic.
`benches/tune.sp` walks the tune cell through all 16 codes and prints each decision. The bit-stream mean, headroom, power and
wake-up time are computed by `tools/bitstream.py`, tested under `tests/`. The specification's limits
are a locked copy in `signoff/siclide.limits.toml`, and `make lock` renews it.

## Documents

- `doc/datasheet.rst`: the datasheet, with every figure's source and run
- `doc/loop.rst`: the loop, its coefficients and the component values
- `doc/model.rst`: the real-number model, its coefficients by corner, its sweeps and its agreement with the transistors
- `doc/design_review.rst`: the cases found against the plan and the run that covers each
- `doc/design_notes.rst`: failures met while designing, with their causes and fixes
- `doc/layout.rst`: the drawn blocks (both integrators, the comparator and the DAC), their matching and their extracted figures
- `doc/cases.rst`: the corner crossings and listed cases (`make crossings`, `make cases`) and the offset check (`make offset-check`), failures included
