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
        bias: IB1, IB2, IBC, IBT      seq: PD, CLK, CMP -> RST, RST1, DV, CHG, TRIAL, TUNE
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
  at full value and VDD at zero, VREFP sinks up to 35 mA through the selectors' junctions at ff_hot
  (``doc/cases.rst``, "Supply ramp").
- The references are 1.4 V and 0.4 V, and the input common mode 0.9 V. The bit stream's scale is the
  reference difference, so the references set the gain. Offsets are given untrimmed.
- After PD falls, DV rises 30 clock cycles later (about 7.5 us), and the bit stream is valid from then.
  The capacitors are tuned during that time, so the clock must run from the release on.

Characteristics
---------------

Minimum, typical (tt) and maximum over the four corners of the sign-off: tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at
ss and low at ff. "Extracted" means the first integrator extracted from its layout (capacitance only)
with the other blocks on the schematic. Transistor figures come from the whole sign-off run named
below the table, and model figures from the model with coefficients simulated at the same corner.

.. list-table::
   :header-rows: 1

   * - characteristic
     - min
     - typ
     - max
     - limit
     - source
   * - SNDR at -6 dBFS, 1 kHz, 20 kHz band (dB)
     - 75.5
     - 77.6
     - 77.6
     - >= 74
     - model
   * - SNDR at 0.8 FS, 1 kHz (dB)
     - 77.5
     - 80.0
     - 82.2
     - >= 65
     - model
   * - input-referred noise, 20 Hz to 20 kHz (uVrms)
     - 14.4
     - 15.4
     - 17.6
     - <= 30
     - extracted, .noise estimate
   * - error at 0.9 FS DC (% FS)
     - 0.00
     - 0.00
     - 0.08
     - <= 2
     - extracted
   * - closest approach of X1 or X2 to a rail at 0.9 FS (mV)
     - 497
     - 708
     - 708
     - >= 150
     - extracted
   * - error at 0.3 FS DC, 8 mismatch samples at tt (% FS)
     - 0.02
     -
     - 0.10
     - <= 1
     - extracted
   * - offset at 0 FS, 8 mismatch samples at tt, untrimmed (% FS)
     - 0
     -
     - 0.10
     - <= 1
     - extracted
   * - comparator offset, 8 mismatch samples at tt, untrimmed (mV)
     - -2.5
     -
     - 6.5
     - -58 to 58
     - schematic
   * - active power at 0.3 FS (mW)
     -
     - 0.901
     -
     - <= 1.7
     - extracted
   * - power-down release to DV (us)
     - 7.50
     - 7.50
     - 7.50
     - <= 10
     - extracted
   * - error over 200 cycles after DV (% FS)
     - 0.00
     - 0.02
     - 0.04
     - <= 2
     - extracted
   * - power-down current from VDD and the references at ff_hot (uA)
     - 0.0062
     -
     - 0.0079
     - <= 1
     - extracted
   * - clamp threshold U (DAC units)
     - 1.27
     - 1.30
     - 1.32
     - 1.2 to 1.4
     - schematic
   * - clamp gain d
     - 0.83
     - 0.95
     - 1.05
     - 0.7 to 1.3
     - schematic
   * - first integrator a Ts, alone
     - 0.31
     - 0.38
     - 0.48
     - 0.30 to 0.53
     - extracted (``signoff/integ1.toml``, three corners)
   * - x1 swing, model against transistors (%)
     - 0.02
     - 0.02
     - 3.0
     - <= 10
     - model and extracted

The run is ``.ci/run`` on a clean clone of commit 73d2ece on 2026-12-23, whose ``signoff run
signoff/siclide.toml`` ended SIGNOFF PASS with 35 of 35 rows met (2240 s on eight cores). The a Ts row
comes from ``signoff run signoff/integ1.toml`` in the same run.

The SNDR rows are met at every corner with the bench's noise seed, with 1.5 dB to spare at ss_hot.
Over eight seeds the mean at -6 dBFS is 75.2 dB at ss_hot and single seeds read down to 73.6 dB
(``make sweep-corners``, model), so the margin at the worst corner is about a decibel. The stretch
figure of 80 dB is missed at every corner (``doc/model.rst``). The model's x1 swing agrees with the
transistors' within 3.0 %.

Currents of the references and the input
----------------------------------------

Mean currents drawn at 0.3 FS DC over 20 to 30 us (``make cases``, case ``currents``, with c = 0.40, 2026-12-23,
extracted), signed as drawn from each source:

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
     - 12.8
     - -12.7
     - 2.01
     - -1.92
     - 493
   * - converting
     - ff_hot
     - 14.0
     - -13.8
     - 2.29
     - -2.14
     - 712
   * - powered down
     - tt
     - 0.000006
     - -0.000006
     - 0.61
     - -0.61
     - 0.0005
   * - powered down
     - ff_hot
     - -0.000008
     - 0.000018
     - 0.68
     - -0.68
     - 0.0048

In power-down the input still draws current between its own pins, through the input resistors of the
integrators and the clamp's divider, and none from the supply: 0.61 uA at 0.3 FS here, and 2.2 uA
(+0.9 FS) and 2.6 uA (-0.9 FS) at ff_hot. The references draw a few picoamperes.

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
