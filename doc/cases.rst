Corner crossings and listed cases
=================================

The sign-off corners hold devices, supply, temperature and passives at matched extremes. These
runs cross them for every block, and take the whole circuit through the cases that the design review
listed: inputs at and beyond full scale, an input step, overload, the supply ramp and wake-up from
railed integrators. None of them runs in CI. They are run by ``make crossings`` and ``make cases``
from ``sweeps/crossings.toml`` and ``sweeps/cases.toml``, which include ``signoff/siclide.toml`` and
add the crossing corners, the case testbenches under ``benches/cases/`` and case rows that carry the
specification's limits over to the cases.

Every figure below comes from the first integrator extracted from its Magic layout (capacitance
only) with the other blocks as schematics, the kit's corner models, estimated wire loads and junction
areas. The comparator's direct term is c = 0.45 except where a section says otherwise. Runs were made on 2026-12-23 and 2026-12-24, and each table names its run. Failures stay in the tables.

Runs at the tuned codes
-----------------------

With the capacitors tuned at every wake-up, a Ts and k Ts rise by about 22 % at ss_cold against the
untuned circuit below, so the near-full-scale cases were run again. The tables further down still
come from the untuned circuit and are marked with their date. Of the cases that the tuning calls for,
these were run on 2026-12-24:

- The tuning search at six crossings (``signoff sim sweeps/crossings.toml tune``, commit 2aab9e7). Every
  chosen code lies within one of the nearest, and a Ts within 1.9 % of 0.377. ``sf_typ`` and
  ``fs_typ`` timed out on a loaded machine and have no figure. The block benches at the crossings
  (``make crossings`` on commit fd98d6b) ran the search again at all eight, and chose 6 at both
  ``sf_typ`` and ``fs_typ``, 14 at ``ss_rc_low_cold`` and the codes above elsewhere.

  .. list-table::
     :header-rows: 1

     * - crossing
       - code / nearest
       - a Ts tuned (untuned)
       - k Ts tuned
     * - ``ss_cold_typ``
       - 7 / 7
       - 0.378 (0.393)
       - 1.000
     * - ``ff_hot_low_vdd``
       - 12 / 12
       - 0.379 (0.480)
       - 0.997
     * - ``ss_rc_low_cold``
       - 15 / 14
       - 0.370 (0.518)
       - 0.985
     * - ``ss_rc_low_hot``
       - 13 / 13
       - 0.370 (0.488)
       - 0.993
     * - ``ff_rc_high_hot``
       - 1 / 1
       - 0.374 (0.286)
       - 0.969
     * - ``ff_rc_high_cold``
       - 2 / 2
       - 0.373 (0.304)
       - 0.970

- 0.95 and 0.97 FS DC at ss_cold, with and without the clamp (``make cases``, ``dc_level`` and
  ``dc_level_noclamp``). Before the staged reset release, with both integrators released together,
  the error stayed within 0.33 % FS but the second integrator reached VDD: the closest approach was
  1.2 mV (0.95 FS) and 1.5 mV (0.97 FS) with the clamp, 1.1 and 1.5 mV without it, with X2 at
  1.46 V differential in the start-up overshoot at 15.6 us and about 0.8 V in the cycles after,
  because k Ts is now 1.0 at ss_cold against 0.8 untuned, so the last integrator's 9 to 10 units
  take more volts on a 1.62 V supply. Run again after the staged release (commit fd98d6b,
  2026-12-24), 0.95 FS keeps 474 mV of headroom with the clamp and 473 mV without it (error 0.05 %
  FS), while 0.97 FS still comes within 1.5 mV of a rail (error 0.35 % FS with the clamp, 0.29 %
  without). The 0.97 FS case fails its 150 mV headroom (a listed case, outside the specification's
  rows).
- The step, the overload with and without the clamp, wake-up from both rails, the supply ramps and
  the currents were run again at the tuned codes on 2026-12-24, on commit e24958a or on commit
  fd98d6b, which differ only in the tune cell's device sizes and in the code that ff_hot chooses (13
  on e24958a, 12 on fd98d6b). Every ff_hot run of these entries was made on fd98d6b. Their tables
  below name the run. Every start is valid, every overload and step recovers within the first window,
  and the -0.9 to +0.9 FS step at ss_cold comes within 73 mV of a rail (see "Step from -FS to +FS").

Corner crossings
----------------

Passives left out of a corner are typical. We kept the low passives of ``ff_hot`` at the fast, hot,
low-supply crossing, so only the supply differs from that sign-off corner.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
   * - ``ss_cold_typ``
     - ss
     - 1.62
     - -40
     - typical
   * - ``ff_hot_low_vdd``
     - ff
     - 1.62
     - 85
     - low
   * - ``ss_rc_low_cold``
     - ss
     - 1.62
     - -40
     - low
   * - ``ss_rc_low_hot``
     - ss
     - 1.62
     - 85
     - low
   * - ``ff_rc_high_hot``
     - ff
     - 1.98
     - 85
     - high
   * - ``ff_rc_high_cold``
     - ff
     - 1.98
     - -40
     - high
   * - ``sf_typ``
     - sf
     - 1.8
     - 27
     - typical
   * - ``fs_typ``
     - fs
     - 1.8
     - 27
     - typical

Each block's shortest testbench ran once at each crossing, at the code that the crossing's tuning
search chose (``make crossings``, commit fd98d6b, 2026-12-24). Every row passed. The clamp threshold
is the range of the values that its testbench prints for both polarities, the clamp gain is the
value farthest from 1, and the lock margin, the comparator and DAC figures are the worst of theirs.
The clamp cascode margin is the saturation margin of the cascode bias device XMT5, which the clamp
bench prints and no row bounds.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - bias start-up (us)
     - integ1 PM, DM / CM (deg)
     - integ2 PM, DM / CM (deg)
     - noise (uVrms)
     - clamp U / d
     - clamp lock margin
     - clamp cascode margin (mV)
     - comparator (ns)
     - DAC switch (ohm)
   * - limit
     - 
     - <= 2
     - >= 50 / 45
     - >= 50 / 45
     - <= 30
     - 1.2 to 1.4 / 0.7 to 1.3
     - >= 1.1
     - printed
     - <= 20
     - <= 150
   * - ``ss_cold_typ``
     - 7
     - 0.68
     - 70.4 / 91.7
     - 71.1 / 100.4
     - 13.8
     - 1.325 to 1.325 / 0.998
     - 1.30
     - 45
     - 1.34
     - 110
   * - ``ff_hot_low_vdd``
     - 12
     - 0.44
     - 58.1 / 87.9
     - 60.3 / 97.7
     - 16.0
     - 1.305 to 1.306 / 1.035
     - 1.27
     - 4
     - 0.76
     - 83
   * - ``ss_rc_low_cold``
     - 14
     - 0.61
     - 57.1 / 86.6
     - 62.3 / 96.0
     - 13.1
     - 1.322 to 1.323 / 1.173
     - 1.17
     - 12
     - 1.34
     - 110
   * - ``ss_rc_low_hot``
     - 13
     - 0.42
     - 54.8 / 84.5
     - 57.0 / 93.5
     - 15.9
     - 1.304 to 1.305 / 1.104
     - 1.19
     - -19
     - 1.08
     - 95
   * - ``ff_rc_high_hot``
     - 1
     - 0.20
     - 86.9 / 93.4
     - 79.1 / 102.7
     - 17.7
     - 1.272 to 1.273 / 0.785
     - 1.27
     - 431
     - 0.70
     - 77
   * - ``ff_rc_high_cold``
     - 2
     - 0.32
     - 87.2 / 91.1
     - 80.6 / 99.9
     - 14.4
     - 1.290 to 1.291 / 0.837
     - 1.29
     - 435
     - 0.69
     - 87
   * - ``sf_typ``
     - 6
     - 0.49
     - 72.5 / 92.3
     - 71.6 / 101.5
     - 15.4
     - 1.299 to 1.299 / 0.951
     - 1.29
     - 174
     - 0.74
     - 105
   * - ``fs_typ``
     - 6
     - 0.41
     - 71.1 / 87.3
     - 69.5 / 96.9
     - 15.4
     - 1.299 to 1.300 / 0.949
     - 1.29
     - 246
     - 0.93
     - 81

The stretch noise row (15 uVrms) is met at ``ss_cold_typ``, ``ss_rc_low_cold`` and
``ff_rc_high_cold`` only. The clamp gain at ``ff_rc_high_hot`` (0.785, against 0.7) and the integ1
phase margin at ``ss_rc_low_hot`` (54.8 deg, against 50) are the closest approaches to a limit. The
noise figure is a ``.noise`` estimate, as in sign-off.

The clamp cascode margin, at least 64 mV at the sign-off corners, is 45 mV at ``ss_cold_typ``, 12 mV
at ``ss_rc_low_cold``, 4 mV at ``ff_hot_low_vdd`` and -19 mV at ``ss_rc_low_hot``, where XMT5 leaves
saturation. The clamp's threshold and gain still hold there, because XMT5 only sets the cascode
gate, but its bias then depends on XMT5's drain voltage. The bias branch takes its drop from a
fixed resistor (XRC) against a PMOS diode at 1.62 V, and both move against it when low resistors
raise the bias current. One attempt, the diode and the folding sources at W/L 2, is recorded in the
design notes and was reverted. Not mended: it needs XRC to track the diode, and it is carried in
``signoff/pending`` and in the design review.

Listed cases
------------

The whole-circuit cases run with the sequencer in co-simulation and the bench of
``benches/fixtures/macro.inc``. Full scale (FS) is 1.0 V peak differential. The figures are computed
by ``tools/bitstream.py`` from the recorded run.

- The error is the distance of the sinc2-weighted mean over 200 cycles from the input.
- Headroom is the closest approach of any integrator output to either rail, from the reset release to
  the end of the run, or over the window named.
- Recovery is the time after the input step until the 200-cycle window that starts there, and every
  later one in the run, is within 2% FS of the new input. The sinc2 weights are small at the ends of
  the window, so a disturbance of a few cycles right after the step does not count. A recovery of
  0.25 us means that the window from the first clock edge after the step is already within 2% FS.
- ``t_clear`` is the time after the step until every integrator output stays at least 150 mV from
  either rail. A blank means that an output was still nearer at the end of the run.

The headroom and error limits are those of the specification's 0.9 FS DC row, and the wake-up
limits those of its wake-up row. The specification gives no limit for recovery.

DC input near full scale
~~~~~~~~~~~~~~~~~~~~~~~~

The 0.9 FS rows repeat the specification's binding DC row at ss_cold, run with the ``dc_level``
testbench (the ``dc_0p9`` testbench with the input set by ``--at``).

.. list-table::
   :header-rows: 1

   * - corner
     - input (FS)
     - clamp
     - error (% FS)
     - headroom (mV)
     - result
   * - ss_cold
     - 0.9
     - working
     - 0.08
     - 497.2
     - pass
   * - ss_cold
     - -0.9
     - working
     - 0.02
     - 493.3
     - pass
   * - ss_cold
     - 0.95
     - working
     - 0.13
     - 365.4
     - pass
   * - ss_cold
     - 0.95
     - held in power-down
     - 0.13
     - 347.1
     - pass
   * - ss_cold
     - 0.97
     - working
     - 0.33
     - 206.6
     - pass
   * - ss_cold
     - 0.97
     - held in power-down
     - 0.41
     - 171.4
     - pass
   * - ss_cold
     - 1.0
     - working
     - 0.00
     - 1.6
     - fail (headroom)
   * - ss_cold
     - 1.0
     - held in power-down
     - 0.00
     - 1.6
     - fail (headroom)
   * - tt
     - 0.95
     - working
     - 0.01
     - 651.3
     - pass
   * - tt
     - 0.95
     - held in power-down
     - 0.01
     - 646.0
     - pass
   * - ss_hot
     - 0.95
     - working
     - 0.15
     - 541.2
     - pass
   * - ss_hot
     - 0.95
     - held in power-down
     - 0.15
     - 541.3
     - pass
   * - ff_hot
     - 0.95
     - working
     - 0.13
     - 243.0
     - pass
   * - ff_hot
     - 0.95
     - held in power-down
     - 0.27
     - 59.5
     - fail (headroom)
   * - tt
     - 0.97
     - working
     - 0.03
     - 529.9
     - pass
   * - tt
     - 0.97
     - held in power-down
     - 0.03
     - 536.5
     - pass
   * - tt
     - 1.0
     - working
     - 0.00
     - -0.3
     - fail (headroom)
   * - tt
     - 1.0
     - held in power-down
     - 0.00
     - -0.2
     - fail (headroom)

Every input up to 0.97 FS meets the 0.9 FS row's limits at the corners run, with the clamp working.
At 1.0 FS the stream is all ones and the second integrator runs into its rails with or without the
clamp, as expected for a single-bit loop at full scale.

Step from -FS to +FS
~~~~~~~~~~~~~~~~~~~~

The input steps 20 us after the reset release (at 24.0 us) and the run ends 76 us after the step.
Run at the tuned codes (``make cases`` entries ``step`` and ``step_noclamp`` on commit e24958a,
2026-12-24).

.. list-table::
   :header-rows: 1

   * - corner
     - step (FS)
     - clamp
     - headroom (mV)
     - recovery (us)
     - error at the end (% FS)
     - ``t_clear`` (us)
   * - tt
     - -1.0 to +1.0
     - working
     - 2.6
     - 0.25
     - 0.00
     - -
   * - tt
     - -1.0 to +1.0
     - held in power-down
     - 2.7
     - 0.25
     - 0.00
     - -
   * - ss_cold
     - -1.0 to +1.0
     - working
     - 3.3
     - 0.25
     - 0.00
     - -
   * - tt
     - -0.9 to +0.9
     - working
     - 517.9
     - 0.25
     - 0.04
     - 0
   * - ss_cold
     - -0.9 to +0.9
     - working
     - 72.8
     - 0.25
     - 0.02
     - 11.87

A step between the full-scale values has no meaningful recovery, because both end states rail the
second integrator, so we ran -0.9 to +0.9 FS as well. Every step recovers within the first window.
At tt the -0.9 to +0.9 FS step keeps 518 mV of headroom. At ss_cold it now comes within 73 mV of a
rail and clears 150 mV only 11.9 us after the step, where the untuned circuit kept 473 mV: with k Ts
tuned up to 1.0 at ss_cold the second integrator swings further on 1.62 V, as in the 0.95 FS DC case.
This is a listed case outside the specification's rows, and it is not mended.

Overload
~~~~~~~~

The input is held beyond full scale for the 20 us after the reset release and returns to 0.5 FS at
24.0 us. The copy of the top level with the clamp's PD pin tied to VDD is made by ``make cases`` in
``build/cases/siclide_clamp_pd.spice``. The 1.1 FS rows were run at the tuned codes (``make cases``
entries ``overload`` on commit e24958a and ``overload_hot`` on commit fd98d6b, 2026-12-24). The 1.5 FS
rows date from the untuned circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - overload (FS)
     - clamp
     - headroom (mV)
     - recovery (us)
     - error at the end (% FS)
     - ``t_clear`` (us)
   * - tt
     - 1.1
     - working
     - -1.5
     - 0.25
     - 0.02
     - 4.75
   * - tt
     - 1.1
     - held in power-down
     - -2.0
     - 0.25
     - 0.02
     - 4.82
   * - ss_cold
     - 1.1
     - working
     - -0.6
     - 0.25
     - 0.04
     - 4.93
   * - ss_cold
     - 1.1
     - held in power-down
     - -0.9
     - 0.25
     - 0.04
     - 5.06
   * - ss_hot
     - 1.1
     - working
     - -1.0
     - 0.25
     - 0.02
     - 4.67
   * - ss_hot
     - 1.1
     - held in power-down
     - -2.1
     - 0.25
     - 0.04
     - 4.80
   * - ff_hot
     - 1.1
     - working
     - 1.0
     - 0.25
     - 0.00
     - 5.04
   * - ff_hot
     - 1.1
     - held in power-down
     - -1.3
     - 0.25
     - 0.00
     - 5.17
   * - tt (untuned, 2026-12-23)
     - 1.5
     - working
     - -4.9
     - 0.25
     - 0.02
     - 6.25
   * - tt (untuned, 2026-12-23)
     - 1.5
     - held in power-down
     - -5.3
     - 0.25
     - 0.00
     - 6.34

Every overload takes an integrator to its rail, so no headroom figure here meets 150 mV. Every corner
recovers within the first window, and at 1.1 FS the outputs clear the rails 4.7 to 5.2 us after the
return.

Supply ramp
~~~~~~~~~~~

Run at the tuned codes (``make cases`` entries ``ramp`` and ``ramp_bounded`` on commit fd98d6b,
2026-12-24). VDD and the bench supply of the clock and PD buffers ramp from 0 to VDD in 10 us
with PD high, so PD follows VDD up. PD is released at 14 us. The currents are those drawn from each reference source
(positive into the macro), as a signed mean and as the sample of largest magnitude.

.. list-table::
   :header-rows: 1

   * - corner
     - references and input
     - VREFP during the ramp, mean / peak (uA)
     - VREFN during the ramp, mean / peak (uA)
     - VREFP / VREFN from 10 to 14 us, peak (nA)
     - error after DV (% FS)
     - release to DV (us)
   * - tt
     - at full value from t = 0
     - 4961 / 31670
     - -777 / -2096
     - -28.1 / -3.7
     - 0.04
     - 7.50
   * - ss_cold
     - at full value from t = 0
     - 4030 / 26353
     - -823 / -1615
     - -27.7 / -3.5
     - 0.02
     - 7.50
   * - ff_hot
     - at full value from t = 0
     - 5873 / 36658
     - -725 / -2408
     - -28.0 / -3.7
     - 0.02
     - 7.50
   * - tt
     - within VDD + 0.3 V
     - 0.90 / 2.40
     - -0.07 / 0.51
     - -25.9 / -3.7
     - 0.04
     - 7.50
   * - ff_hot
     - within VDD + 0.3 V
     - 7.23 / 23.7
     - -4.34 / -14.9
     - -24.9 / -3.7
     - 0.02
     - 7.50

Every start was clean: the stream after data-valid is within 2% FS and data-valid comes 7.50 us after
the release, against the 10 us limit. With the references at their full values from the start, VREFP
delivers its largest current (26 to 37 mA through the bench's 10 ohm) at VDD = 0, as the design
review expected from PMOS junctions on VREFP forward-biased to n-wells on VDD. In the untuned runs'
waveforms the current fell below 1 uA once VDD passed 0.98 V (ss_cold) to 1.32 V (ff_hot). VREFN takes current out of the macro (up to 2.5 mA)
over the same part of the ramp. We did not trace that path. With the references and the input held
within VDD + 0.3 V, as the datasheet requires, the reference currents stay below 2.4 uA at tt and
24 uA at ff_hot.

Wake-up from the rails
~~~~~~~~~~~~~~~~~~~~~~

Run at the tuned codes (``make cases`` entry ``wake_rails``, tt, ss_cold and ss_hot on commit e24958a,
ff_hot on commit fd98d6b, 2026-12-24). The operating point is solved in power-down with X1P, X1N, X2P and X2N held at VSS
or at VDD by ``.ic``. The outputs then float until PD is released at 1 us, with a 0.3 FS input. Headroom is taken
from 9 us (after data-valid) to the end of the run.

.. list-table::
   :header-rows: 1

   * - corner
     - outputs at
     - error after DV (% FS)
     - release to DV (us)
     - headroom after DV (mV)
     - result
   * - tt
     - VSS
     - 0.02
     - 7.50
     - 723
     - pass
   * - tt
     - VDD
     - 0.04
     - 7.50
     - 733
     - pass
   * - ss_cold
     - VSS
     - 0.16
     - 7.50
     - 582
     - pass
   * - ss_cold
     - VDD
     - 0.10
     - 7.50
     - 576
     - pass
   * - ss_hot
     - VSS
     - 0.04
     - 7.50
     - 582
     - pass
   * - ss_hot
     - VDD
     - 0.04
     - 7.50
     - 582
     - pass
   * - ff_hot
     - VSS
     - 0.04
     - 7.50
     - 726
     - pass
   * - ff_hot
     - VDD
     - 0.02
     - 7.50
     - 717
     - pass

No start stuck. The false operating point with both outputs at VSS (see the design notes) was not
reached in any transient.

Clamp findings
--------------

With the mended clamp, every listed case passes or fails in the same way with the clamp working and
with it held in power-down, except at 0.95 FS DC at ff_hot. There the clamp holds the second
integrator back and keeps 243 mV of headroom, against 59 mV without it. Elsewhere it moves the
headroom by at most 36 mV (0.97 FS at ss_cold, 207 mV with it and 171 mV without it). After an
overload the outputs clear the rails 0.1 to 0.6 us sooner with the clamp than without it.

``benches/cases/clamp_wide.sp`` sweeps u up to 5 at r = 0.5, beyond the clamp testbench's fit band,
which ends near u = 2.

.. list-table::
   :header-rows: 1

   * - corner
     - current at u = 2 / 3 / 4 / 5 (uA)
     - effective d at u = 2 / 3 / 4 / 5
   * - tt
     - 0.67 / 1.56 / 2.12 / 2.32
     - 0.95 / 0.92 / 0.79 / 0.63
   * - ss_cold
     - 0.59 / 1.30 / 1.49 / 1.49
     - 0.85 / 0.76 / 0.55 / 0.40
   * - ss_hot
     - 0.58 / 1.31 / 1.49 / 1.50
     - 0.82 / 0.77 / 0.55 / 0.40
   * - ff_hot
     - 0.76 / 1.79 / 2.54 / 2.76
     - 1.09 / 1.05 / 0.94 / 0.75

The first integrator holds its mean only where the clamp current equals u - r = x1 (in units of
1 uA). A clamp that gives less than u - 1 at every u up to the rail value of x1 (about 3.5 units)
never reaches that within full scale, so x1 stays near zero. The mended clamp holds u - c(u) at 1.1
units or more (``clamp_lock_margin``), and the table above stays well below u - 1.

The first clamp did not. It sensed each side on the pair device with the low gate and gave 2.50,
3.70 and 3.72 uA at u = 3, 4 and 5 at tt. After 1.1 FS for 20 us the loop locked with the first
integrator on its rails at tt, ss_hot and ff_hot, and at 0.9 FS DC at ss_cold the first integrator
settled near 2.2 units of x1, with 44 mV of headroom. The clamp was mended by sensing each side on the
device with the high gate, and every table in this document was run again on the mended clamp.

Runs
----

Every run was made with ``--samples 0``. ``make cases`` runs the ``CASES`` list of the Makefile in
order with ``-j 3`` and ``--out build/cases/FOLDER``, and ``make crossings`` runs the crossings. On
2026-12-23 both were run on the untuned circuit, first with c = 0.40 and then, for the crossings and
the DC, step and overload entries, with c = 0.45. On 2026-12-24 the crossings and the entries
``wake_rails``, ``step``, ``step_noclamp``, ``overload``, ``overload_hot``, ``ramp``,
``ramp_bounded``, ``currents`` and the 0.95 and 0.97 FS part of ``dc_ss_cold`` were run again at the
tuned codes with the same benches and settings, two or four at once with ``-j 2``, on commit e24958a
(tt, ss_cold and ss_hot runs of ``wake_rails``, ``step``, ``step_noclamp`` and ``overload``) or
fd98d6b (the rest). The entries ``dc_tt``, ``dc_0p95``, ``dc_0p9``, the 1.0 FS part of
``dc_ss_cold`` and ``overload_1p5`` were not run again, and their tables date from the untuned
circuit. ``clamp_wide`` runs the clamp alone, which the tuning does not touch.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``signoff sim sweeps/crossings.toml BENCH --corner <the eight crossings>`` for startup, stab1,
       stab2, noise, clamp, comp and dac
     - every row met
   * - entry ``wake_rails``
     - every start valid
   * - entries ``overload``, ``overload_hot`` and ``overload_1p5``
     - every overload recovers
   * - entries ``step`` and ``step_noclamp``
     - every step recovers
   * - entries ``ramp`` and ``ramp_bounded``
     - clean starts, references drawing up to 37 mA early in the unbounded ramp
   * - entries ``dc_ss_cold``, ``dc_tt``, ``dc_0p95`` and ``dc_0p9``
     - headroom rows missed at 0.97 FS at ss_cold (tuned) and at 1.0 FS, and at 0.95 FS at ff_hot with
       the clamp held in power-down (untuned)
   * - entry ``clamp_wide``
     - figures only, no row
   * - entry ``currents``
     - figures only, no row

Currents of the references and the input
----------------------------------------

The case ``currents`` (``benches/cases/currents.sp``) converts a 0.3 FS DC input, or holds PD high
throughout, and prints the mean current drawn from each source over 20 to 30 us. Run with
``signoff sim sweeps/cases.toml currents --corner tt,ff_hot --at pd=0,1 --samples 0`` on commit
fd98d6b, 2026-12-24 (extracted first integrator, tuned codes). The results are in the datasheet's table of currents
(``doc/datasheet.rst``). Every run completed.

Offset bench against the zero-input record
------------------------------------------

The project row ``offset_0fs`` reads ``benches/offset.sp``: the first integrator and the DAC in DC on
the true references, each DAC level held in turn while a servo on the input keeps X1 at zero. The
mean of the two inputs less their nominal +1.0 V and -1.0 V is the input offset, and minus it over
full scale the zero-input mean. It leaves out what only the running loop shows: the DAC's edges, the
comparator's kickback and the clock's feedthrough. ``make offset-check`` reads both that bench and
the whole circuit's zero-input record (``dc_0`` of ``sweeps/cases.toml``, 200 cycles after 50, with
the sequencer) at tt without mismatch, once on the committed circuit and once on a copy whose integ1
schematic has 4 mV in series with the gates of the SP side of its input pair
(``sweeps/offset_planted.patch``), which should read +0.8 % FS. Run on commit f687af1, 2026-12-26,
the two simulations side by side:

.. list-table::
   :header-rows: 1

   * - circuit
     - whole-circuit record, mean (% FS)
     - offset bench, mean (% FS)
     - headroom of the record (mV)
   * - committed, integ1 extracted
     - +0.020
     - 0.000
     - 723.2
   * - 4 mV planted at integ1's pair, schematic
     - +0.812
     - +0.800
     - 716.0

The two agree within 0.02 % FS, which is the step in which the record's sinc2-weighted mean moves
(0.0198 % FS in every record here). So at tt the loop's own dynamic offset lies within about one
such step, and the DC bench reads the planted offset at its known value. The eight mismatch samples
of ``offset_0fs`` are drawn on the bench's own netlist, so they are other dies than the eight that
the whole circuit drew before.
