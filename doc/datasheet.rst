Siclide datasheet
=================

Siclide is a second-order, single-bit, continuous-time sigma-delta modulator for SKY130, run in sliding
mode with a dead-zone clamp. It converts a 1.0 V peak differential input at a 0.9 V common mode over a
20 kHz band from a 4 MHz clock (OSR 100) into a bit stream, runs from 1.62 to 1.98 V over -40 to 85 C,
and is powered down between telemetry bursts. It is a hard macro with its first integrator drawn.

.. code-block:: text

                 D1P/D1N                 D2P/D2N                D3P/D3N
             +-------------+         +-------------+         +-----------+
             |             |         |             |         |           |
   VINP/VINN-+--> integ1 --+-- X1 ---+--> integ2 ---+-- X2 --->  comp  ---+--+--> BS
             |   (a, C1)   |    |    |   (k, C2)   |         |  (c, FF)  |  |
             |             |    |    |      ^ ICLP/ICLN      +-----------+  |
             |             |    +----+--> clamp (U, d)                      |
             |             |                                                |
             +-------------+--------------- dac <---------------------------+
                                             ^ VREFP/VREFN
        bias: IB1, IB2, IBC, IBT      seq: PD, CLK, CMP, BS -> RST, RST1, DV, CHG, TRIAL, TUNE
        tune: replica integrator, CHG and TRIAL -> CMP            TUNE[3:0] -> integ1, integ2

The first integrator sees the input and its DAC only, so it sets the DC mean. The second sums the input,
x1, its DAC and the clamp current. The comparator decides on the rising edge of CLK on e - c y, and the
bit is applied from the falling edge. The loop and its coefficients are in ``doc/loop.rst``, the model
in ``doc/model.rst`` and the first integrator's layout in ``doc/layout.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VINP, VINN
     - in
     - differential input, 0.9 V common mode, 1.0 V peak differential full scale
   * - VREFP, VREFN
     - in
     - DAC references, 1.4 V and 0.4 V
   * - CLK
     - in
     - 4 MHz clock
   * - PD
     - in
     - power-down, active high
   * - RST
     - out
     - integrator reset from the sequencer
   * - BS
     - out
     - bit stream, high for y = +1, updated on the falling edge of CLK
   * - DV
     - out
     - data valid
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Conditions of use
-----------------

- PD must be high while VDD ramps. The bias then starts from its zero-current state on release.
- The references and the input must stay below VDD + 0.3 V, also while VDD ramps. With the references
  at full value and VDD at zero, VREFP sinks up to 37 mA through the selectors' junctions at ff_hot
  (``doc/cases.rst``, "Supply ramp").
- The references are 1.4 V and 0.4 V, and the input common mode 0.9 V. The bit stream's scale is the
  reference difference, so the references set the gain. Offsets are given untrimmed.
- The input is resistive: while converting, the integrators' input resistors and the clamp's divider
  load it with about 150 kohm differential at tt and 130 kohm at ff_hot (0.3 V over the VINP current in
  "Currents of the references and the input"). A source resistance R per pin lowers the gain by about
  2R over that resistance: 1 kohm per pin takes about 1.3 % at tt and 1.5 % at ff_hot, in addition to
  the DC errors below. The characteristics are taken with 100 ohm and 1 pF per pin, and their DC errors
  are read against the source voltage behind the 100 ohm, so they include the drop across it, about
  0.13 % of the input (computed from the same currents).
- After PD falls, DV rises 30 clock cycles later (about 7.5 us), and the bit stream is valid from then.
  The capacitors are tuned during that time, so the clock must run from the release on.

Characteristics
---------------

Minimum, typical (tt) and maximum over the four corners of the sign-off: tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at
ss and low at ff. "Extracted" means the first integrator extracted from its layout (capacitance only)
with the other blocks on the schematic, integ2 with the capacitance that its extraction holds at its
summing nodes and outputs (``integ2_wires``). Transistor figures come from the whole sign-off run named
below the table, and model figures from the model with coefficients simulated at the same corner.
The DC error rows are read against the source voltage behind 100 ohm per pin, not at the pins
("Conditions of use").

.. list-table::
   :header-rows: 1

   * - characteristic
     - min
     - typ
     - max
     - limit
     - source
   * - SNDR at -6 dBFS, 1 kHz, 20 kHz band, lowest of four seeds (dB)
     - 76.1
     - 78.5
     - 78.5
     - >= 74
     - model
   * - SNDR at 0.8 FS, 1 kHz, lowest of four seeds (dB)
     - 79.4
     - 80.7
     - 80.8
     - >= 65
     - model
   * - input-referred noise, 20 Hz to 20 kHz (uVrms)
     - 14.4
     - 15.4
     - 17.6
     - <= 30
     - extracted, .noise estimate
   * - error at 0.9 FS DC (% FS)
     - 0.02
     - 0.06
     - 0.10
     - <= 2
     - extracted
   * - closest approach of X1 or X2 to a rail at 0.9 FS (mV)
     - 558
     - 706
     - 706
     - >= 150
     - extracted
   * - error at 0.3 FS DC, 8 mismatch samples at tt (% FS)
     - 0
     -
     - 0.10
     - <= 1
     - extracted
   * - offset at 0 FS, 8 mismatch samples at tt, untrimmed (% FS)
     - 0.01
     -
     - 0.10
     - <= 1
     - extracted, DC bench of integ1 and the DAC
   * - comparator offset, 8 mismatch samples at tt, untrimmed (mV)
     - -2.5
     -
     - 6.5
     - -58 to 58
     - schematic
   * - active power at 0.3 FS (mW)
     -
     - 0.903
     -
     - <= 1.7
     - extracted
   * - power-down release to DV, 0.3 and 0.9 FS (us)
     - 7.50
     - 7.50
     - 7.50
     - <= 10
     - extracted
   * - error over the 116 cycles after DV, 0.3 FS (% FS)
     - 0.02
     - 0.02
     - 0.10
     - <= 2
     - extracted
   * - power-down current from VDD and the references at ff_hot (uA)
     - 0.0048
     -
     - 0.0086
     - <= 1
     - extracted
   * - clamp threshold U (DAC units)
     - 1.28
     - 1.30
     - 1.33
     - 1.2 to 1.4
     - schematic
   * - clamp gain d
     - 0.83
     - 0.95
     - 1.05
     - 0.7 to 1.3
     - schematic
   * - a Ts at the chosen code, against 0.377 (%)
     - +0.34
     - +0.56
     - +0.75
     - -6 to 6
     - extracted
   * - first integrator a Ts at code 6, alone
     - 0.309
     - 0.380
     - 0.483
     - 0.30 to 0.53
     - extracted (``signoff/integ1.toml``, three corners)
   * - x1 swing, model against transistors (%)
     - 0.2
     - 2.1
     - 8.9
     - <= 10
     - model and extracted

The run is ``.ci/run`` on a clean clone of commit 140750f on 2026-12-26, read from its run folders;
every block bench and the model ran at the code that the search chose at the corner. Every row is
met, and the tuned a Ts of the eight mismatch samples at tt lies within -3.3 to +0.7 %. The a Ts row
at code 6 comes from ``signoff run signoff/integ1.toml`` in the same run, which ended SIGNOFF PASS,
as did the configurations of integ2, the comparator and the DAC.

With the tuning the SNDR rows are met at every corner on the lowest of four seeds, with 2.1 dB to
spare at ff_hot. The goal of 77 dB and the stretch figure of 80 dB are missed (``doc/model.rst``).

Tuning
------

Both integrating capacitors are tuned at every wake-up (README, "Tuning"). The ``tune`` bench runs the
search on transistors (tune cell, bias and sequencer from a power-down release), then the extracted
first integrator's AC deck at the chosen code and its neighbours, and the second integrator's at the
chosen code. "Untuned" is code 6, the code that centres tt. From ``.ci/run`` on a clean clone of
commit 756882e (extracted first integrator, the rest schematic, integ2 with ``integ2_wires``); the
run of a25199b, with integ2's output capacitance added to ``integ2_wires``, printed the same tuned
figures:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - nearest code
     - a Ts untuned
     - a Ts tuned
     - k Ts tuned
   * - tt
     - 6
     - 6
     - 0.379
     - 0.379
     - 1.019
   * - ss_cold
     - 2
     - 2
     - 0.308
     - 0.378
     - 1.012
   * - ss_hot
     - 1
     - 1
     - 0.290
     - 0.380
     - 1.008
   * - ff_hot
     - 12
     - 12
     - 0.481
     - 0.379
     - 1.019

At the crossing with the lowest RC (``ss_rc_low_cold``, resistors and capacitors low at -40 C) the
search chooses code 15, the top of the law, where 14 lies nearest, and a Ts reads 0.370 against 0.518
untuned (``signoff sim sweeps/crossings.toml tune``, 2026-12-24). Six of the eight crossings were
run (``sf_typ`` and ``fs_typ`` timed out on a loaded machine), and every code run lies within one
of the nearest, with a Ts within 1.9 % of 0.377. That run predates the tune cell's larger OTA pair
and StrongARM devices. With them, the block benches of ``make crossings`` (commit fd98d6b) chose 14 at
``ss_rc_low_cold``, 6 at ``sf_typ`` and ``fs_typ``, and the same codes as before elsewhere.

Currents of the references and the input
----------------------------------------

Mean currents drawn at 0.3 FS DC over 20 to 30 us, signed as drawn from each source (``signoff sim
sweeps/cases.toml currents --corner tt,ff_hot --at pd=0,1`` on commit fd98d6b, 2026-12-24, extracted
first integrator, at the tuned codes).

.. list-table::
   :header-rows: 1

   * - state
     - corner
     - VREFP (uA)
     - VREFN (uA)
     - VINP (uA)
     - VINN (uA)
     - VDD (uA)
   * - converting
     - tt
     - 12.9
     - -12.8
     - 2.01
     - -1.92
     - 493
   * - converting
     - ff_hot
     - 14.5
     - -14.3
     - 2.28
     - -2.13
     - 713
   * - powered down
     - tt
     - 0.0009
     - -0.000006
     - 0.61
     - -0.61
     - 0.0009
   * - powered down
     - ff_hot
     - -0.000005
     - 0.000023
     - 0.69
     - -0.68
     - 0.0064

In power-down the input still draws current between its own pins, through the input resistors of the
integrators and the clamp's divider, and none from the supply: 0.61 uA at 0.3 FS here, and 2.2 uA
(+0.9 FS) and 2.6 uA (-0.9 FS) at ff_hot (untuned circuit, 2026-12-23). The references draw at most
about 1 nA.

The clamp
---------

The clamp hardly acts in this second-order loop. Over the model's sweep of amplitude at tt
(``make plots``, 2026-12-23) the SNDR with and without it agrees within 1 dB up to 0.95 FS.
What it adds is range: with the clamp the loop still follows the input at 1.15 FS, where the signal
gain reads 1.02, while without it the loop loses its sliding mode at 1.1 FS (gain -0.97). In Yu and
Tseng, "Extending the Stable Input Range of a Single-Bit Sigma-Delta Modulator with a Saturation
Element", section IV, the third-order loop keeps 80 dB up to 0.66 of its normalized input without the
saturation element and up to 0.85 with it. This second-order loop is stable to full scale without the
clamp, so the clamp adds about 0.1 FS of range beyond full scale and no SNDR within it. On transistors
the loop recovers from an overload with and without it, and with it the outputs leave the rails 0.1
to 0.15 us sooner (``doc/cases.rst``, "Overload").

Plots
-----

All plots are made by ``tools/plots.py`` (``make plots``) from the runs named in each caption.

.. figure:: spectrum_m6dbfs.png

   Output spectrum at -6 dBFS, 1 kHz, 2^15 clocks, 7-term Blackman-Harris window (model at tt with the
   coefficients of ``signoff sim signoff/siclide.toml model --corner tt``, 2026-12-23). SNDR 77.6 dB.

.. figure:: sndr_amplitude.png

   SNDR against input amplitude with the clamp working and with it removed (model with the typical
   coefficients of tt and c = 0.45, ``make plots``, 2026-12-23). Hollow points pass a signal whose gain
   is more than 10 % off.

.. figure:: wake_tt.png

   Wake-up: PD, DV and BS at tt after a conversion, a power-down from 10 to 15 us and a release (the
   ``wake`` bench, ``signoff sim signoff/siclide.toml wake --corner tt``, 2026-12-23, extracted).

.. figure:: integ1_layout.png

   The first integrator drawn by ``layout/integ1.tcl`` (``make png``).
