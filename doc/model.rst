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

From ``signoff sim signoff/siclide.toml model --corner tt,ss_cold,ss_hot,ff_hot`` on 2026-12-23, the same
figures as the ``model`` bench in ``.ci/run`` of commit 73d2ece (model, with coefficients from the
extracted first integrator and the rest schematic, c = 0.45):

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
     - td / x1 kink (ns)
     - SNDR -6 dBFS / 0.8 FS (dB)
   * - tt
     - 0.377
     - 0.981
     - 5460 / 4030
     - 15.6 / 13.5
     - 0.450
     - 1.30 / 0.95
     - 109
     - 1.29 / 11.4
     - 77.6 / 80.0
   * - ss_cold
     - 0.307
     - 0.805
     - 6050 / 4430
     - 11.9 / 10.0
     - 0.450
     - 1.32 / 0.88
     - 102
     - 2.48 / 14.5
     - 77.1 / 82.2
   * - ss_hot
     - 0.289
     - 0.757
     - 4740 / 3560
     - 11.7 / 9.8
     - 0.450
     - 1.30 / 0.83
     - 125
     - 2.09 / 15.5
     - 75.5 / 78.0
   * - ff_hot
     - 0.477
     - 1.237
     - 4700 / 3470
     - 20.3 / 18.7
     - 0.450
     - 1.27 / 1.05
     - 113
     - 0.72 / 8.46
     - 77.0 / 77.5

The specification's 74 dB at -6 dBFS is met at every corner with the bench's seed, by 1.5 dB at
ss_hot, and the stretch row of 80 dB is missed at every corner. The thermal noise alone would allow
about 87 dB at -6 dBFS, so the quantization noise of this loop sets the figure: with a Ts · k Ts near
0.4 its noise transfer in the band is about 8 dB above that of a loop with a unity product.

The kink of x1 lies within 0.2 ns of td + 1 / (2 pi fu1) at tt, ss_hot and ff_hot. At ss_cold it lies
1.3 ns earlier, so there the lag read at 2 MHz is slightly longer than the one that a step sees.

Spread over noise seeds
-----------------------

One record of 2^15 clocks reads the SNDR to within a decibel or two, and the figure moves with the
noise seed and with the fifth digit of a coefficient. ``make sweep-corners`` runs the model bench at
the four corners, takes each corner's coefficients back from the run, sets c to 0.40, 0.45 and 0.50,
and runs eight noise seeds at each point (model, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - corner
     - c
     - -6 dBFS, mean (range) (dB)
     - 0.8 FS, mean (range) (dB)
   * - tt
     - 0.40
     - 77.8 (76.0 to 79.0)
     - 81.4 (79.9 to 82.2)
   * - tt
     - 0.45
     - 78.7 (77.4 to 79.8)
     - 81.3 (80.0 to 82.8)
   * - tt
     - 0.50
     - 79.3 (78.3 to 80.6)
     - 82.1 (81.1 to 83.8)
   * - ss_cold
     - 0.40
     - 77.3 (76.2 to 78.8)
     - 81.3 (80.0 to 83.1)
   * - ss_cold
     - 0.45
     - 77.3 (75.6 to 78.7)
     - 80.1 (78.5 to 82.7)
   * - ss_cold
     - 0.50
     - 75.0 (73.8 to 76.0)
     - 79.1 (78.3 to 80.0)
   * - ss_hot
     - 0.40
     - 76.8 (75.1 to 77.7)
     - 80.0 (78.7 to 81.0)
   * - ss_hot
     - 0.45
     - 75.2 (73.6 to 76.1)
     - 78.4 (76.8 to 79.9)
   * - ss_hot
     - 0.50
     - 73.8 (72.8 to 75.1)
     - 77.7 (76.8 to 78.5)
   * - ff_hot
     - 0.40
     - 74.4 (72.4 to 76.7)
     - 75.4 (72.9 to 77.5)
   * - ff_hot
     - 0.45
     - 76.2 (74.3 to 77.8)
     - 77.7 (75.9 to 79.8)
   * - ff_hot
     - 0.50
     - 76.9 (76.0 to 77.7)
     - 79.6 (77.4 to 80.5)

With c = 0.40, as first built, the worst corner is ff_hot, with a mean of 74.4 dB at -6 dBFS and
single seeds down to 72.4 dB. With c = 0.50 it is ss_hot at 73.8 dB. With c = 0.45 the worst mean is
75.2 dB at ss_hot and the lowest single seed 73.6 dB, also at ss_hot. The circuit therefore uses
c = 0.45 (the comparator's DAC resistors are 444 k). The margin at -6 dBFS stays about a decibel at
the worst corner, and some seeds fall below the limit there.

Tuned coefficients
------------------

Since the capacitors are tuned at every wake-up, the ``model`` bench first runs the search on
transistors (``benches/tune_search.sp``: tune cell, bias and sequencer) and then simulates every block
at the chosen code. The SNDR rows take the lowest of four noise seeds (1 to 4), a stricter reading of
the specification's rows than one seed, and the mean of the four is printed beside it. From the
``model`` bench in ``.ci/run`` on a clean clone of commit 2aab9e7, which gave the same figures as a
``signoff sim signoff/siclide.toml model`` run before it (model, blocks at the chosen code, first
integrator extracted, c = 0.45):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - a Ts
     - k Ts
     - fu1 / fu2 (MHz)
     - td / x1 kink (ns)
     - -6 dBFS, lowest / mean (dB)
     - 0.8 FS, lowest / mean (dB)
   * - tt
     - 6
     - 0.379
     - 1.003
     - 15.0 / 13.4
     - 1.29 / 11.5
     - 78.1 / 78.9
     - 80.6 / 81.0
   * - ss_cold
     - 2
     - 0.378
     - 1.001
     - 11.2 / 9.9
     - 2.48 / 15.6
     - 78.4 / 78.8
     - 80.4 / 81.4
   * - ss_hot
     - 1
     - 0.380
     - 1.000
     - 10.8 / 9.6
     - 2.09 / 16.4
     - 76.2 / 77.7
     - 79.7 / 80.7
   * - ff_hot
     - 13
     - 0.364
     - 0.962
     - 20.6 / 18.7
     - 0.72 / 8.30
     - 75.9 / 76.8
     - 80.0 / 81.1

The spread of a Ts is now 0.364 to 0.380, against 0.289 to 0.477 untuned, and the specification's
74 dB is met at every corner on the lowest seed, by 1.9 dB at ff_hot. The goal of 77 dB at -6 dBFS on
the lowest of four seeds is not reached at ss_hot (76.2 dB) and ff_hot (75.9 dB).

Attempts at 77 dB
-----------------

1. Tuning alone, at the nominal a Ts of 0.377 and c = 0.45: the lowest seed reads 75.9 dB at ff_hot
   (table above). ff_hot chooses code 13 where 12 lies nearest, so its a Ts sits 3.3 % low, and its
   loop is the fastest.
2. c moved over the tuned coefficients: the second step of ``make sweep-corners``
   (``tools/modelsweep.py corners``) on the model run above, eight seeds a point (model):

   .. list-table::
      :header-rows: 1

      * - c
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - 0.40
        - 77.5 (76.1)
        - 76.9 (75.3)
        - 76.7 (74.7)
        - 77.5 (75.7)
      * - 0.45
        - 78.5 (77.4)
        - 78.3 (76.6)
        - 78.3 (76.1)
        - 77.2 (75.9)
      * - 0.50
        - 79.1 (77.9)
        - 78.7 (77.0)
        - 78.9 (77.6)
        - 77.9 (76.9)

   Mean at -6 dBFS in dB, lowest of the eight seeds in parentheses. With the spread gone, c = 0.50 is
   the best value at every corner, and its lowest seed misses 77 dB by 0.1 dB at ff_hot. It was not
   built in this round, because the comparator's DAC resistors (444 k to 400 k), the comparator
   bench's search window and every whole-circuit record would have to be run again.
3. a Ts and k Ts raised together by 13 % (a tune cell aimed at a Ts = 0.43), with c = 0.45, 0.50
   and 0.60: ``tools/modelsweep.py corners --scale 1.13 --c 0.45 0.5 0.6`` on the same model run,
   eight seeds a point (model). The sweep was stopped after tt and ss_cold for lack of machine time,
   so ss_hot and ff_hot were not run. Mean at -6 dBFS, lowest seed in parentheses:

   .. list-table::
      :header-rows: 1

      * - c
        - tt
        - ss_cold
      * - 0.45
        - 77.3 (75.4)
        - 76.8 (74.6)
      * - 0.50
        - 78.3 (76.7)
        - 78.0 (76.7)
      * - 0.60
        - 80.0 (78.7)
        - 79.9 (79.0)

   With the spread gone, a larger a Ts and c = 0.6 read about 1.5 dB above attempt 2 at the two
   corners run, as the untuned sweep below suggested. Building it needs the tune cell's trip
   retargeted, the comparator's DAC resistors at 333 k and the stability benches rerun at the
   smaller C1, and the slow corners run first.

With the tune cell's offset narrowed (``doc/design_notes.rst``, "Code spread over mismatch"),
ff_hot chooses its nearest code, 12, and reads 76.8 dB on the lowest of four seeds (mean 78.1 dB),
while ss_hot is unchanged at 76.2 dB (``signoff sim signoff/siclide.toml model --corner
ff_hot,ss_hot`` on commit fd98d6b, model). The best figure reached on the circuit as built is now
76.2 dB at ss_hot on the lowest of four seeds, 0.8 dB short of the goal.

With the coefficients taken from all four blocks extracted (``make extracted`` on commit 1f339b3,
model with extracted integ1, integ2, comparator and DAC), the lowest of four seeds reads 77.4, 77.1,
77.3 and 77.3 dB at tt, ss_cold, ss_hot and ff_hot, and the goal is met at every corner. There k Ts
lies within 0.7 % of its design value at the chosen code, where the schematic integ2 with
``integ2_wires`` reads 0.8 to 1.9 % high, and the DAC edge is 2.39 ns at tt against 1.29 ns. The
sign-off run of ``signoff/siclide.toml``, with those three blocks on the schematic, reads 76.6 and
76.1 dB at ss_hot and ff_hot (clean-clone run of a25199b).

Joint sweep of a Ts and c
-------------------------

``make sweep-tsc`` runs the model with the typical coefficients of tt, moving a Ts over the corners'
spread with k Ts in proportion (both are RC products of the same kit) and c over 0.3 to 0.6, three
noise seeds a point. The lags and td stay at their tt values. Mean SNDR at -6 dBFS in dB (model,
2026-12-23):

.. list-table::
   :header-rows: 1

   * - a Ts
     - c = 0.3
     - 0.4
     - 0.45
     - 0.5
     - 0.6
   * - 0.29
     - 77.3
     - 76.4
     - 74.8
     - 73.5
     - 73.5
   * - 0.33
     - 75.7
     - 78.3
     - 78.8
     - 76.8
     - 75.2
   * - 0.38
     - 73.7
     - 79.0
     - 78.9
     - 78.4
     - 78.8
   * - 0.43
     - 73.8
     - 76.4
     - 78.7
     - 79.0
     - 79.5
   * - 0.48
     - 70.7
     - 75.0
     - 74.8
     - 77.0
     - 79.5
   * - 0.53
     - 67.9
     - 70.3
     - 71.5
     - 74.4
     - 79.5

Over the corners' span of a Ts (0.29 to 0.48) the worst point reads 75.0 dB for c = 0.4, 74.8 dB for
c = 0.45 and 73.5 dB for c = 0.5. The best c follows a Ts, so no single resistor ratio serves the
whole span much better than another, and the corners' own runs above (with each corner's lags) decide
between 0.40 and 0.45. Raising a Ts and c together (c = 0.6 reads 78.8 dB and more from a Ts = 0.38
to 0.53) would need a smaller C1 in the drawn integrator, and its a Ts at ff_hot would then leave
the first integrator's row of 0.30 to 0.53. It was not done.

Over the tuned spread
~~~~~~~~~~~~~~~~~~~~~

``make sweep-tsc-tuned`` runs the same sweep over the tuned spread of a Ts (the tune rows' 6 % about
0.377) with c from 0.4 to 0.6, again with the typical coefficients of tt and k Ts in proportion.
Mean SNDR at -6 dBFS in dB over three noise seeds, lowest seed in parentheses (model, commit
a1860ed, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - a Ts
     - c = 0.4
     - 0.45
     - 0.5
     - 0.55
     - 0.6
   * - 0.354
     - 78.3 (78.0)
     - 78.1 (76.7)
     - 79.3 (78.9)
     - 78.3 (77.5)
     - 75.9 (75.2)
   * - 0.366
     - 78.9 (78.2)
     - 78.9 (78.7)
     - 79.2 (79.2)
     - 79.0 (78.2)
     - 77.5 (77.2)
   * - 0.377
     - 79.5 (79.0)
     - 79.1 (78.7)
     - 78.7 (78.1)
     - 79.5 (78.5)
     - 78.6 (78.0)
   * - 0.388
     - 78.2 (77.7)
     - 79.1 (77.7)
     - 79.0 (78.3)
     - 80.0 (79.8)
     - 79.2 (79.0)
   * - 0.4
     - 78.0 (76.8)
     - 78.7 (77.9)
     - 79.5 (78.8)
     - 79.0 (78.2)
     - 80.1 (79.1)

Within the tuned spread no point stands out: the means lie between 75.9 and 80.1 dB, and between
77.5 and 80.1 dB for c from 0.4 to 0.55, about as far apart as one seed from another. The nominal
a Ts of 0.377 and c = 0.45 sit inside that plateau, so they are kept. The tuned a Ts of ss_hot and
ff_hot lies inside this band too, so their shortfall from 77 dB comes from their other coefficients
(bandwidths, gains, td and the clamp), which this sweep holds at tt.

Agreement with the transistors
------------------------------

The ``agree`` bench runs ``benches/agree.sp`` (the whole circuit with its sequencer, 0.5 FS at 20 kHz,
125 us) and the model with the same sine and that corner's coefficients, and compares the RMS of the
differential x1 over the two whole periods after 25 us. ngspice's devices make no noise in a
transient, so the model runs without its input noise here. From the ``agree`` bench in ``.ci/run`` on a clean clone of commit 73d2ece, 2026-12-23 (model against
the extracted first integrator with the rest schematic, c = 0.45):

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (mV)
     - model (mV)
     - difference (%)
   * - tt
     - 96.1
     - 96.1
     - 0.02
   * - ss_cold
     - 74.0
     - 74.5
     - 0.7
   * - ss_hot
     - 69.7
     - 69.7
     - 0.09
   * - ff_hot
     - 155.5
     - 150.8
     - 3.0

With the tuning the whole circuit searches its own code, and the model runs at that code (the same
code as the block search at every corner but ff_hot, where the transient chose 12 and the block search
13). From the ``agree`` bench in ``.ci/run`` on a clean clone of commit 2aab9e7, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - transistors (mV)
     - model (mV)
     - difference (%)
   * - tt
     - 6
     - 107.4
     - 95.9
     - 10.7
   * - ss_cold
     - 2
     - 93.6
     - 94.7
     - 1.2
   * - ss_hot
     - 1
     - 93.9
     - 97.5
     - 3.7
   * - ff_hot
     - 12
     - 101.2
     - 94.7
     - 6.4

The row missed at tt. The model's swing at tt was the same as before the tuning, while the
transistors' rose by 12 %. With both integrators released together (the sequencer built with
N_STAGE = 0, by hand) the same bench at tt read 96.0 mV against 95.9 mV, 0.15 %, so the difference
came from the staged release, which the model did not mirror: it converted from t = 0 without a
reset, and the transistors' loop settles into another bit pattern when its first integrator joins
three cycles late.

The model now has a reset for each integrator (``rst`` holds e, ``rst1`` holds x1), and the agree
bench releases them at the instants where the transistors' RST and RST1 fall (about 4.00 and
4.75 us on that commit; RST1 now falls 0.75 to 2 us after RST, at the edge after the first change of
bit, design review case 40), with the model's clock started at CLK's first rise. With both resets low and the default
clock the model's bit streams are unchanged. From ``signoff sim signoff/siclide.toml agree --corner
CORNER`` on commit a064862 (before the tune cell was resized; ff_hot chose code 12 in this
transient as it does now):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - transistors (mV)
     - model (mV)
     - difference (%)
   * - tt
     - 6
     - 107.4
     - 101.3
     - 5.7
   * - ss_cold
     - 2
     - 93.6
     - 101.6
     - 8.6
   * - ss_hot
     - 1
     - 93.9
     - 98.1
     - 4.5
   * - ff_hot
     - 12
     - 101.2
     - 101.6
     - 0.4

The row is met at every corner, with the least margin at ss_cold. On commit a1860ed, with the tune
cell resized, tt read 3.7 % (105.2 against 101.3 mV) and ss_cold 8.5 % (93.6 against 101.6 mV), from
the same command. The model's bits follow the
transistors' through the reset and part from them about three cycles after RST1 falls, and
rerunning the model alone on the recorded transients with the release instants and the clock phase
moved gave swings from 91 to 104 mV, so the figure depends on how the loop starts by about 5 %, half
of the 10 % limit. Over the first signal period alone (25 to 75 us) the difference reads 10.8 % at tt
and 10.3 % at ss_cold, because the transistors' swing moves by 2 to 5 % from one period to the next,
so the record keeps its two periods.

Nearly all of the swing is the clock-rate ripple of x1, so the figure checks the loop's bit pattern
as well as the first integrator.

Three attempts were made on the first build, which missed the row at ff_hot (model 152.4 mV against
171.2 mV, 11.0 %):

1. With the model alone at the ff_hot coefficients, the clamp made no difference (153.8 mV with it
   and without it), while both integrators' bandwidths at 10 MHz in place of the 20.3 and 18.7 MHz
   measured, or c = 0.35 in place of 0.40, reached the transistors' figure.
2. The model's edges were tied to its step grid and its lags were stepped as a fraction of the
   distance to go (the one-off scripts of this and the next attempt read the recorded runs and were
   not kept). They were placed and solved exactly, with the DAC's delay td from the new
   ``dac_edge`` deck. The swing moved by less than 1 % (151.9 mV, 11.3 %), so the timing was not the
   cause. Fed with the transistors' own bit stream, the model's integrators gave their x1 swing
   within 0.1 %, and the transistors' e - c y at each rising edge predicted 398 of their 400 bits.
3. The model had run with its seeded input noise and the transistors without any. The noise moves the
   bit pattern, and over eight seeds the model read 151.9 to 160.3 mV. Without noise it read 157.1 mV
   (8.2 %). With c = 0.45 the transistors' swing at ff_hot fell to 155.5 mV, and the noiseless model
   then agreed within 3.0 %.
