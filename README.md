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

The table below comes from `.ci/run` on a clean clone of commit 73d2ece on 2026-12-23, whose
`signoff run signoff/siclide.toml` ended SIGNOFF PASS with 35 of 35 rows met and all four planted
faults caught (spec 2240 s and faults 320 s on eight cores), and `signoff run signoff/integ1.toml`
ended SIGNOFF PASS. `signoff/pending` is empty. Every transistor bench simulated the first
integrator extracted from its Magic layout (`doc/layout.rst`, capacitance only) and the other blocks
on the schematic, with the kit's corner models, estimated wire loads and junction areas. The model rows
run the real-number model with coefficients simulated at the same corner (`doc/model.rst`). Corners: tt
is 1.8 V and 27 C, ss_cold 1.62 V and -40 C, ss_hot 1.62 V and 85 C, ff_hot 1.98 V and 85 C, with
resistors and capacitors high at ss and low at ff. Mismatch rows run 8 fixed-seed samples at tt.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| input-referred noise, 20 Hz to 20 kHz (uVrms) | <= 30 | 15.4 | 14.4 | 17.6 | 15.9 | extracted integ1, .noise |
| 0.9 FS DC error (% FS) | <= 2 | 0.00 | 0.08 | 0.04 | 0.06 | extracted integ1 |
| 0.9 FS headroom to either rail (mV) | >= 150 | 708 | 497 | 618 | 519 | extracted integ1 |
| 0.3 FS DC error, 8 mismatch samples (% FS) | <= 1 | 0.02 to 0.10 | | | | extracted integ1 |
| 0 FS offset, 8 mismatch samples, untrimmed (% FS) | <= 1 | 0 to 0.10 | | | | extracted integ1 |
| active power at 0.3 FS (mW) | <= 1.7 | 0.901 | | | | extracted integ1 |
| power-down release to data-valid (us) | <= 10 | 7.50 | 7.50 | 7.50 | 7.50 | extracted integ1 |
| error over 200 cycles after data-valid (% FS) | <= 2 | 0.02 | 0.04 | 0.04 | 0.00 | extracted integ1 |
| power-down current (uA) | <= 1 | | | | 0.0062 to 0.0079 | extracted integ1 |
| integ1 phase margin, differential / common mode (deg) | >= 50 / 45 | 78 / 91 | 87 / 96 | 86 / 96 | 71 / 86 | extracted integ1 |
| integ2 phase margin, differential / common mode (deg) | >= 50 / 45 | 79 / 102 | 82 / 105 | 80 / 106 | 76 / 99 | extracted integ1 |
| bias start-up (us) | <= 2 | 0.33 | 0.53 | 0.35 | 0.13 | schematic |
| clamp threshold U, either polarity | 1.2 to 1.4 | 1.30 | 1.32 | 1.30 | 1.27 | schematic |
| clamp threshold U, 8 mismatch samples | 1.2 to 1.4 | 1.24 to 1.32 | | | | schematic |
| clamp gain d, either polarity | 0.7 to 1.3 | 0.95 | 0.88 | 0.83 | 1.05 | schematic |
| clamp gain d, 8 mismatch samples | 0.7 to 1.3 | 0.87 to 1.03 | | | | schematic |
| clamp lock margin (DAC units) | >= 1.1 | 1.29 | 1.30 | 1.29 | 1.21 | schematic |
| clamp lock margin, 8 mismatch samples | >= 1.1 | 1.24 to 1.30 | | | | schematic |
| comparator resolution of 1 mV (ns) | <= 20 | 0.78 | 1.27 | 0.99 | 0.71 | schematic |
| comparator offset, 8 mismatch samples, untrimmed (mV) | -58 to 58 | -2.5 to 6.5 | | | | schematic |
| DAC switch resistance (ohm) | <= 150 | 91 | 110 | 95 | 77 | schematic |
| first integrator a Ts, alone (`signoff/integ1.toml`) | 0.30 to 0.53 | 0.38 | 0.31 | | 0.48 | extracted integ1 |
| SNDR at -6 dBFS, 1 kHz (dB) | >= 74 | 77.6 | 77.1 | 75.5 | 77.0 | model |
| SNDR at 0.8 FS, 1 kHz (dB) | >= 65 | 80.0 | 82.2 | 78.0 | 77.5 | model |
| x1 RMS swing at 0.5 FS, 20 kHz, model against transistors (%) | <= 10 | 0.02 | 0.7 | 0.09 | 3.0 | model and extracted integ1 |
| sequencer testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | Icarus, model |
| sequencer route violations / setup slack / hold slack (ns) | 0 / >= 0 / >= 0 | 0 / 197.1 / 0.105 | | | | stock flow, sky130hd slow and fast |

The stretch rows are missed: noise (15 uVrms) at every corner but ss_cold, and SNDR (80 dB) at every
corner. The SNDR rows use one noise seed. Over eight seeds the mean at -6 dBFS is 75.2 dB at ss_hot,
and single seeds read down to 73.6 dB there (`make sweep-corners`, `doc/model.rst`), so the margin
at the worst corner is about a decibel. The sequencer's flow times setup at ss, -40 C, 1.60 V and hold at ff, -40 C, 1.95 V, the
kit's hd Liberty nearest to the supply range, which has none above 1.95 V. The power-down row applies
at ff_hot only, and the accuracy at 0.3 FS and the active power at tt only, as the specification
states. Offsets are untrimmed. The input draws 2.2 uA (+0.9 FS) and 2.6 uA (-0.9 FS) in power-down
at ff_hot, through the resistor networks between the two input pins, and none from the supply.

The noise figure is a `.noise` estimate, because ngspice has no periodic noise analysis. One
`dc_0p3` transient at tt (68 us of about 370 transistors, with the sequencer in Icarus) took 4 min 28 s
on one core (`make run`, 2026-12-23). CI on a clean clone (`.ci/run`, commit 73d2ece) took 2599 s,
above the 30 minutes aimed at. The whole-circuit transients (21 DC runs of 68 us, four wake-up runs
and four agreement runs of 125 us) and the comparator's offset search (12 runs) take most of it.

## Blocks

| cell | file | function |
|---|---|---|
| `integ1` | `spice/integ1.spice`, `layout/integ1.tcl` | first integrator (drawn): two-stage Miller OTA with CT CMFB, 100 k input and DAC resistors, C1 = 12.5 pF (0.70 + 0.0467 code) from 0.586 pF units, groups switched on their bottom plates |
| `integ2` | `spice/integ2.spice` | second integrator: smaller OTA, 500 k / 250 k / 500 k inputs, C2 = 5.6 pF (0.70 + 0.0467 code) from 0.262 pF units, summing nodes brought out for the clamp |
| `tune` | `spice/tune.spice` | replica integrator (integ1's resistor and unit, 14.5 + code units), threshold ladder on the references, StrongARM and latch; off in power-down |
| `clamp` | `spice/clamp.spice` | dead-zone transconductor: u/3 divider, degenerated pairs against a reference ladder, U = 1.3, d = 1 |
| `comp` | `spice/comp.spice` | summing divider for e - c y, StrongARM, SR latch, retiming flip-flop on the falling edge |
| `dac` | `spice/dac.spice` | three break-before-make reference selectors |
| `bias` | `spice/bias.spice` | beta multiplier with start-up and power-down, four 10 uA outputs |
| `siclide` | `spice/siclide.spice` | top wiring, estimated wire loads and the sequencer in co-simulation |
| `seq` | `rtl/seq.sv`, `flow/seq/` | wake-up sequencer with the four-trial tuning search, taken through the stock OpenROAD flow on sky130hd |
| `siclide_model` | `model/siclide.sv` | real-number model of the loop, with coefficients from the blocks at each corner |

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0.9 V common mode, 1.0 V peak differential full scale |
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
RST falls, about 7.5 us in all. The first integrator's reset (RST1) falls three cycles after RST, so the loop
starts as a first-order one and does not overshoot at large inputs. The tuning search runs inside the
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
| 15 | RST1 falls (first integrator) |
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
| `make sweep-tsc`, `make sweep-corners`, `make sweep-amplitude` | the model's joint sweep of a Ts and c, c over each corner's own coefficients with eight noise seeds, and SNDR against amplitude with and without the clamp |
| `make crossings`, `make cases` | the corner crossings and the listed whole-circuit cases |
| `make plots` | the datasheet's plots from the runs above |

The benches are plain ngspice decks under `benches/`, except the command benches. `tune`, `model`,
`agree`, `noise`, `stab1` and `stab2` (`tools/modelbench.py`) simulate through the sign-off's header
and netlist: `tune` runs the search (`benches/tune_search.sp`, the tune cell, bias and sequencer) and
then the first integrator's AC deck at the chosen code and its neighbours, the noise and stability
decks run at the code that the search chooses at the corner, `model` runs the search and then the
blocks at that code and the model with their coefficients, and `agree` takes the code that its own
whole-circuit transient chose. `seq_tb` and `seq_flow` (`benches/logic/`) run the logic.
`benches/tune.sp` walks the tune cell through all 16 codes and prints each decision. The bit-stream mean, headroom, power and
wake-up time are computed by `tools/bitstream.py`, tested under `tests/`. The specification's limits
are a locked copy in `signoff/siclide.limits.toml`, and `make lock` renews it.

## Documents

- `doc/datasheet.rst`: the datasheet, with every figure's source and run
- `doc/loop.rst`: the loop, its coefficients and the component values
- `doc/model.rst`: the real-number model, its coefficients by corner, its sweeps and its agreement with the transistors
- `doc/design_review.rst`: the cases found against the plan and the run that covers each
- `doc/design_notes.rst`: failures met while designing, with their causes and fixes
- `doc/layout.rst`: the drawn first integrator, its matching and its extracted figures
- `doc/cases.rst`: the corner crossings and listed cases (`make crossings`, `make cases`), failures included
