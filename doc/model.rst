Real-number model
=================

The model in ``model/siclide.sv`` is the loop of ``doc/loop.rst`` written as SystemVerilog reals, with
the blocks' imperfections that matter to its spectrum. It serves the chip's simulations, the SNDR rows
and the sequencer's testbench. ``model/siclide_tb.sv`` drives it with a sine and writes its bit stream
and first integrator output.

Equations
---------

Time advances in fixed steps of Ts/32, placed half a step off the clock grid, so that an edge is seen at
the first step after it. With r the input over 1.0 V, y the DAC level and the units of ``doc/loop.rst``

.. code-block:: text

   x1'  = a (r - y) - (a / A1) x1              leak from OTA1's DC gain A1
   x1o' = 2 pi fu1 (x1 - x1o)                  OTA1's closed-loop bandwidth in place
   u    = r + x1o
   v    = u - y - dz(u)                        dz: d+ (u - U+) above U+, d- (u + U-) below -U-
   e'   = k v - (k / (A2 / 0.36)) e            integ2's summing node sits at v/4, e is 0.09 V a unit
   eo'  = 2 pi fu2 (e - eo)
   bit  = (eo - c y) > 0 at CLK rising, y = ±level from td after CLK falling

The leak terms give x1 = A1 (r - y) and e = A2 v / (4 · 0.09 V) at DC, which is the DC solution of
``doc/loop.rst``. Reset holds every state at zero, and power-down freezes the states and the bit.

The edges are placed exactly, not on the step grid. The comparator reads eo at the time of the rising
edge, interpolated over the step before it. The DAC's edge falls td after the falling edge, and the
part of a step before it integrates the old level. The lags are solved exactly for a state that moves
linearly over the step, so a ramp of x1 or e comes out of them delayed by 1 / (2 pi fu), and u takes the
mean of x1o over the step. The outputs x1_v and x2_v hold each step's opening value.

The input noise is a seeded Gaussian sequence added to r, with a variance of S / (2 dt) for the one-sided
density S of the ``.noise`` run, so that it has that density at low frequency. It is an estimate: it
stands for the thermal and flicker noise of the transistors as white noise, and ngspice's devices make
no noise in a transient. The comparator's offset is left out, because inside the loop it moves only the
mean of e (``doc/loop.rst``, "Comparator offset").

Coefficients
------------

The ``model`` and ``agree`` benches (``tools/modelbench.py``) simulate the blocks at the corner through
the sign-off's header and netlist, with the first integrator extracted, before each model run. Nothing
is kept between benches or runs.

.. list-table::
   :header-rows: 1

   * - coefficient
     - deck
     - how
   * - a Ts, A1, fu1
     - ``benches/model/integ1_ac.sp``
     - AC of X1 over the input in place: the rate from the imaginary part of 1/H at 10 kHz, the lag
       from the phase at 2 MHz against -90 deg, A1 from X1 over the summing nodes at 10 Hz
   * - k Ts, A2, fu2
     - ``benches/model/integ2_ac.sp``
     - the same for X2, with X1 held at the common mode, so the input reaches X2 through its 500 k only
   * - c
     - ``benches/model/comp_c.sp``
     - the step that y = +1 makes at the StrongARM gates, over the step of 10 mV at X2, in units of e
   * - U, d
     - ``benches/clamp.sp``
     - the clamp bench's threshold and gain, each polarity
   * - level
     - ``benches/dac.sp``
     - 100 k / (100 k + the worst switch resistance)
   * - noise
     - ``benches/noise.sp``
     - the input-referred noise over 20 Hz to 20 kHz, as a flat density
   * - td
     - ``benches/model/dac_edge.sp``
     - comparator, DAC and integ1 in place, with the comparator's input flipped every clock: the mean
       time from each CLK falling edge to the zero crossing of D1P - D1N

The ``dac_edge`` deck also gives the kink of x1 at each edge, where the lines fitted to x1 before and
after it meet (``x1_kink_ns``). For a DAC edge at td and a first-order lag it lies at td + 1 / (2 pi fu1),
so it checks the lag that the model takes from the AC deck against a large-signal step.

The fixture of the AC decks runs X2 open at low frequencies, and X2 then reaches the first integrator
through the shared reference lines. The OTA gains are therefore read from the OTA's own output over its
summing nodes, and the integrators' transfers only at 10 kHz and 2 MHz.

The SNDR is measured by ``tools/sndr.py`` over 2^15 clocks after 2048 settling clocks, at 1 kHz, with a
7-term Blackman-Harris window. The noise of the counted bins is scaled to the whole 20 kHz band.

Coefficients and SNDR by corner
-------------------------------

From the ``model`` bench in ``.ci/run`` on a clean clone of commit f9c2622, 2026-12-23 (model, with
coefficients from the extracted first integrator and the rest schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - a Ts
     - k Ts
     - A1 / A2
     - fu1 / fu2 (MHz)
     - c
     - U / d
     - noise (nV/rtHz)
     - SNDR -6 dBFS / 0.8 FS (dB)
   * - tt
     - 0.377
     - 0.981
     - 5460 / 4090
     - 15.6 / 13.5
     - 0.400
     - 1.30 / 0.95
     - 109
     - 77.7 / 80.2
   * - ss_cold
     - 0.307
     - 0.805
     - 6050 / 4500
     - 11.9 / 10.0
     - 0.400
     - 1.32 / 0.88
     - 102
     - 76.3 / 80.4
   * - ss_hot
     - 0.289
     - 0.757
     - 4740 / 3610
     - 11.7 / 9.8
     - 0.400
     - 1.30 / 0.83
     - 125
     - 77.0 / 80.6
   * - ff_hot
     - 0.477
     - 1.237
     - 4700 / 3510
     - 20.3 / 18.7
     - 0.400
     - 1.27 / 1.05
     - 113
     - 74.8 / 76.1

The specification's 74 dB at -6 dBFS is met at every corner, with 0.8 dB to spare at ff_hot, and the
stretch row of 80 dB is missed at every corner. The thermal noise alone would allow about 87 dB at
-6 dBFS, so the quantization noise of this loop sets the figure: with a Ts · k Ts near 0.4 its noise
transfer in the band is about 8 dB above that of a loop with a unity product.

Joint sweep of a Ts and c
-------------------------

``make sweep-tsc`` runs the model with the typical coefficients of tt, moving a Ts over the corners'
spread with k Ts in proportion (both are RC products of the same kit) and c over 0.3 to 0.6, three
noise seeds a point. Mean SNDR at -6 dBFS in dB (model, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - a Ts
     - c = 0.3
     - 0.4
     - 0.45
     - 0.5
     - 0.6
   * - 0.29
     - 77.0
     - 76.2
     - 74.7
     - 74.8
     - 72.5
   * - 0.33
     - 77.3
     - 78.0
     - 78.6
     - 76.9
     - 75.3
   * - 0.38
     - 74.1
     - 79.1
     - 79.5
     - 78.7
     - 78.0
   * - 0.43
     - 73.2
     - 76.2
     - 78.6
     - 79.1
     - 79.2
   * - 0.48
     - 72.6
     - 74.8
     - 75.8
     - 78.1
     - 79.3
   * - 0.53
     - 68.7
     - 72.1
     - 74.4
     - 76.0
     - 78.7

At 0.8 FS every c from 0.4 up reads 75.8 dB or more from a Ts = 0.29 to 0.48. The corners span a Ts =
0.29 to 0.48, and over that span the worst point is 74.8 dB for c = 0.4, 74.7 dB for 0.45 and 74.8 dB
for 0.5. The best c follows a Ts, so no single resistor ratio gains more than the sweep's own spread of
about half a decibel at the worst corner, and the nominal a Ts = 0.4 and c = 0.4 stand. Raising a Ts and
c together (c = 0.6 reads 78 dB and more from a Ts = 0.38 to 0.53) would need a smaller C1
in the drawn integrator, and was not done.

Agreement with the transistors
------------------------------

The ``agree`` bench runs ``benches/agree.sp`` (the whole circuit with its sequencer, 0.5 FS at 20 kHz,
125 us) and the model with the same sine and that corner's coefficients, and compares the RMS of the
differential x1 over the two whole periods after 25 us. From ``signoff sim signoff/siclide.toml agree
--corner tt,ss_cold,ss_hot,ff_hot`` on 2026-12-23, the same figures as the ``agree`` bench in
``.ci/run`` of commit f9c2622 (model against the extracted first integrator with the rest schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (mV)
     - model (mV)
     - difference (%)
   * - tt
     - 96.9
     - 97.1
     - 0.2
   * - ss_cold
     - 76.5
     - 72.5
     - 5.2
   * - ss_hot
     - 67.6
     - 68.3
     - 1.0
   * - ff_hot
     - 171.2
     - 152.4
     - 11.0

The row's 10 % is missed at ff_hot, and the row stands in ``signoff/pending``. Nearly all of the swing
is the clock-rate ripple of x1, and at ff_hot the transistors' ripple is 13 % larger, with peaks of
+503 and -473 mV against +441 and -429 mV in the model. Below 200 kHz the two agree within 7 %.

One attempt was made to find the cause, with the model alone at the ff_hot coefficients:

- The clamp is not the cause. The model reads 153.8 mV with the clamp and without it.
- The model reaches the transistors' 171.7 mV when both integrators' bandwidths are set to 10 MHz
  in place of the 20.3 and 18.7 MHz measured, and 174.5 mV with c = 0.35 in place of 0.40. The loop
  therefore holds more delay at ff_hot than the lag read at 2 MHz, for example in the comparator,
  the retiming flip-flop and the break-before-make DAC selectors, or in large-signal settling of the
  OTAs at the DAC edges. The model has no term for these yet.
