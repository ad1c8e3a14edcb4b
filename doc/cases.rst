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
areas. Every run was made on 2026-12-23. Failures stay in the tables.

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

Each block's shortest testbench ran once at each crossing. Every row passed. The clamp threshold is
the range of the values that its testbench prints for both polarities, the clamp gain is the value
farthest from 1, and the comparator and DAC figures are the worst of theirs.

.. list-table::
   :header-rows: 1

   * - corner
     - bias start-up (us)
     - integ1 PM, DM / CM (deg)
     - integ2 PM, DM / CM (deg)
     - noise (uVrms)
     - clamp U / d
     - comparator (ns)
     - DAC switch (ohm)
   * - limit
     - <= 2
     - >= 50 / 45
     - >= 50 / 45
     - <= 30
     - 1.2 to 1.4 / 0.7 to 1.3
     - <= 20
     - <= 150
   * - ``ss_cold_typ``
     - 0.49
     - 78.9 / 92.6
     - 79.3 / 102.8
     - 14.2
     - 1.311 to 1.312 / 1.073
     - 1.32
     - 110
   * - ``ff_hot_low_vdd``
     - 0.32
     - 71.6 / 90.3
     - 74.7 / 102.2
     - 16.1
     - 1.314 to 1.315 / 1.056
     - 0.75
     - 83
   * - ``ss_rc_low_cold``
     - 0.44
     - 70.1 / 88.6
     - 75.9 / 99.9
     - 13.6
     - 1.313 / 1.279
     - 1.34
     - 110
   * - ``ss_rc_low_hot``
     - 0.31
     - 68.9 / 87.1
     - 72.2 / 98.2
     - 16.0
     - 1.318 to 1.319 / 1.173
     - 1.08
     - 95
   * - ``ff_rc_high_hot``
     - 0.10
     - 84.9 / 93.4
     - 83.0 / 103.8
     - 17.8
     - 1.293 / 0.796
     - 0.69
     - 77
   * - ``ff_rc_high_cold``
     - 0.21
     - 80.5 / 91.0
     - 84.8 / 101.0
     - 14.8
     - 1.298 to 1.299 / 0.861
     - 0.65
     - 87
   * - ``sf_typ``
     - 0.36
     - 78.9 / 93.2
     - 79.6 / 103.8
     - 15.8
     - 1.294 / 0.966
     - 0.73
     - 105
   * - ``fs_typ``
     - 0.30
     - 77.8 / 88.2
     - 78.6 / 99.4
     - 15.8
     - 1.305 to 1.306 / 1.011
     - 0.92
     - 81

The stretch noise row (15 uVrms) is met at ``ss_cold_typ``, ``ss_rc_low_cold`` and
``ff_rc_high_cold`` only. The clamp gain at ``ss_rc_low_cold`` (1.279, against 1.3) is the closest
approach to a limit. The noise figure is a ``.noise`` estimate, as in sign-off.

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

The 0.9 FS rows repeat the specification's binding DC row at ss_cold with the clamp as it now
stands, and they miss its headroom limit.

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
     - 0.06
     - 43.7
     - fail (headroom)
   * - ss_cold
     - -0.9
     - working
     - 0.02
     - 50.4
     - fail (headroom)
   * - ss_cold
     - 0.95
     - working
     - 0.27
     - 23.2
     - fail (headroom below 150 mV)
   * - ss_cold
     - 0.95
     - held in power-down
     - 0.11
     - 450.4
     - pass
   * - ss_cold
     - 0.97
     - working
     - 0.31
     - 12.7
     - fail (headroom)
   * - ss_cold
     - 0.97
     - held in power-down
     - 0.27
     - 273.3
     - pass
   * - ss_cold
     - 1.0
     - working
     - 0.00
     - 1.4
     - fail (headroom)
   * - ss_cold
     - 1.0
     - held in power-down
     - 0.00
     - 1.5
     - fail (headroom)
   * - tt
     - 0.95
     - working
     - 0.19
     - 417.0
     - pass
   * - tt
     - 0.95
     - held in power-down
     - 0.29
     - 250.1
     - pass
   * - ss_hot
     - 0.95
     - working
     - 0.15
     - 550.8
     - pass
   * - ss_hot
     - 0.95
     - held in power-down
     - 0.15
     - 541.6
     - pass
   * - ff_hot
     - 0.95
     - working
     - 0.11
     - 269.9
     - pass
   * - ff_hot
     - 0.95
     - held in power-down
     - 0.27
     - 59.4
     - fail (headroom)
   * - tt
     - 0.97
     - working
     - 0.49
     - 143.7
     - fail (headroom)
   * - tt
     - 0.97
     - held in power-down
     - 0.03
     - 529.7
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

At 1.0 FS the stream is all ones and the second integrator runs into its rails with or without the
clamp, as expected for a single-bit loop at full scale.

Step from -FS to +FS
~~~~~~~~~~~~~~~~~~~~

The input steps 20 us after the reset release (at 24.0 us) and the run ends 76 us after the step.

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
     - -7.1
     - none
     - 22.10
     -
   * - tt
     - -1.0 to +1.0
     - held in power-down
     - -4.7
     - 0.25
     - 0.00
     -
   * - ss_cold
     - -1.0 to +1.0
     - working
     - 1.5
     - 0.25
     - 0.00
     -
   * - tt
     - -0.9 to +0.9
     - working
     - 512.1
     - 0.25
     - 0.08
     - 0
   * - ss_cold
     - -0.9 to +0.9
     - working
     - 54.4
     - 0.25
     - 0.04
     - 0.12

A step between the full-scale values has no meaningful recovery, because both end states rail the
second integrator, so we ran -0.9 to +0.9 FS as well. That step recovers within the first window at
both corners. At ss_cold its headroom is only 54 mV, reached before the step, where the first
integrator sits near -2.4 units of x1 (X1P near 0.28 V and X1N near 1.50 V) at -0.9 FS. The
full-scale step at tt with the clamp working does not recover (see the clamp findings below).

Overload
~~~~~~~~

The input is held beyond full scale for the 20 us after the reset release and returns to 0.5 FS at
24.0 us. The copy of the top level with the clamp's PD pin tied to VDD is made by ``make cases`` in
``build/cases/siclide_clamp_pd.spice``.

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
     - 1.9
     - none
     - 19.64
     -
   * - tt
     - 1.1
     - held in power-down
     - -5.6
     - 0.25
     - 0.02
     - 5.84
   * - ss_cold
     - 1.1
     - working
     - -3.2
     - 0.25
     - 0.04
     - 6.03
   * - ss_cold
     - 1.1
     - held in power-down
     - -3.6
     - 0.25
     - 0.04
     - 5.40
   * - ss_hot
     - 1.1
     - working
     - -0.6
     - none
     - 88.71
     -
   * - ss_hot
     - 1.1
     - held in power-down
     - -3.3
     - 0.25
     - 0.04
     - 6.03
   * - ff_hot
     - 1.1
     - working
     - 1.1
     - none
     - 81.49
     -
   * - ff_hot
     - 1.1
     - held in power-down
     - -7.3
     - 0.25
     - 0.02
     - 5.14
   * - tt
     - 1.5
     - working
     - -4.1
     - 0.25
     - 0.00
     - 1.52
   * - tt
     - 1.5
     - held in power-down
     - -5.5
     - 0.25
     - 0.00
     - 6.34

Every overload takes an integrator to its rail, so no headroom figure here meets 150 mV.

Supply ramp
~~~~~~~~~~~

VDD and the bench supply of the clock and PD buffers ramp from 0 to VDD in 10 us with PD high, so PD
follows VDD up. PD is released at 14 us. The currents are those drawn from each reference source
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
     - 4777 / 30535
     - -793 / -2145
     - -25.2 / -3.7
     - 0.02
     - 7.50
   * - ss_cold
     - at full value from t = 0
     - 3899 / 25414
     - -843 / -1653
     - -25.0 / -3.5
     - 0.06
     - 7.50
   * - ff_hot
     - at full value from t = 0
     - 5640 / 35340
     - -736 / -2461
     - -25.1 / -3.7
     - 0.00
     - 7.50
   * - tt
     - within VDD + 0.3 V
     - 0.68 / 2.06
     - -0.07 / -0.33
     - -25.2 / -3.7
     - 0.02
     - 7.50
   * - ff_hot
     - within VDD + 0.3 V
     - 6.72 / 21.6
     - -4.32 / -12.8
     - -25.1 / -3.7
     - 0.00
     - 7.50

Every start was clean: the stream after data-valid is within 2% FS and data-valid comes 7.50 us after
the release, against the 10 us limit. With the references at their full values from the start, VREFP
delivers its largest current (25 to 35 mA through the bench's 10 ohm) at VDD = 0, as the design
review expected from PMOS junctions on VREFP forward-biased to n-wells on VDD, and the current falls below 1 uA once
VDD passes 0.98 V (ss_cold) to 1.32 V (ff_hot). VREFN takes current out of the macro (up to 2.5 mA)
over the same part of the ramp. We did not trace that path. With the references and the input held
within VDD + 0.3 V, as the datasheet requires, the reference currents stay below 2.1 uA at tt and
22 uA at ff_hot.

Wake-up from the rails
~~~~~~~~~~~~~~~~~~~~~~

The operating point is solved in power-down with X1P, X1N, X2P and X2N held at VSS or at VDD by
``.ic``. The outputs then float until PD is released at 1 us, with a 0.3 FS input. Headroom is taken
from 9 us (after data-valid) to the end of the run.

.. list-table::
   :header-rows: 1

   * - corner
     - outputs at
     - error after DV (% FS)
     - release to DV (us)
     - headroom after DV (mV)
     - X1 common mode back within 0.15 V of 0.9 V (us after release)
     - result
   * - tt
     - VSS
     - 0.02
     - 7.50
     - 726
     - 1.37
     - pass
   * - tt
     - VDD
     - 0.02
     - 7.50
     - 726
     - 1.72
     - pass
   * - ss_cold
     - VSS
     - 0.06
     - 7.50
     - 621
     - 2.20
     - pass
   * - ss_cold
     - VDD
     - 0.02
     - 7.50
     - 619
     - 2.75
     - pass
   * - ss_hot
     - VSS
     - 0.02
     - 7.50
     - 638
     - 1.47
     - pass
   * - ss_hot
     - VDD
     - 0.02
     - 7.50
     - 638
     - 1.90
     - pass
   * - ff_hot
     - VSS
     - 0.00
     - 7.50
     - 650
     - 0.96
     - pass
   * - ff_hot
     - VDD
     - 0.00
     - 7.50
     - 650
     - 1.18
     - pass

No start stuck. The false operating point with both outputs at VSS (see the design notes) was not
reached in any transient. From VSS the first integrator's outputs swing up to within 0.1 V of VDD
before the common-mode loop pulls them back, and from VDD they stay there for up to 2.75 us. RST
falls 3.5 us after the release, so the margin is 0.75 us at ss_cold. The column X1 is from the
recorded waveforms, not from a figure that the testbench prints.

Clamp findings
--------------

The clamp changes the outcome both ways. It does its job at 0.95 FS DC at tt and ff_hot, where it
holds the second integrator back:

- At ff_hot the headroom is 270 mV with the clamp and 59 mV without it (X2N down to 0.27 V and to
  0.06 V), so the clamp turns a failed headroom row into a pass.
- At tt the headroom is 417 mV with the clamp and 250 mV without it.
- After 1.5 FS for 20 us at tt the outputs clear the rails 1.52 us after the return with the clamp
  and 6.34 us without it.

It makes things worse in three other places:

- At tt with 0.97 FS DC the headroom is 144 mV with the clamp and 530 mV without it. X2N comes down
  to 0.14 V with the clamp working.

- At ss_cold with 0.95 FS and 0.97 FS DC the clamp takes the headroom from 450 mV to 23 mV and from
  273 mV to 13 mV. With the clamp working X1P comes within 23 mV of VDD 5.8 us after the reset
  release (at 0.95 FS), and the first integrator then settles at about 2.2 units of x1 (X1P near
  1.44 V and X1N near 0.34 V) instead of near zero. The -0.9 FS part of the step run at ss_cold sits
  in the mirror state (54 mV of headroom). The same state is reached at 0.9 FS DC of either sign
  (44 mV and 50 mV of headroom), which is the specification's binding 0.9 FS headroom row, run here
  with the ``dc_level`` testbench (the ``dc_0p9`` testbench with the input set by ``--at``).
- After 1.1 FS for 20 us the loop locks with the first integrator on its rails at tt, ss_hot and
  ff_hot. At tt the stream mean stays at 0.30 for the 76 us after the return to 0.5 FS (X1P at 1.79 V,
  X1N at 0.05 V). At ss_hot (-0.39) and ff_hot (-0.31) the mean has the wrong sign already during the
  overload. With the clamp held in power-down every corner recovers and the outputs clear the rails
  5.1 to 6.0 us after the return. The full-scale step at tt locks in the same way, at a mean of 0.78.

Both faults follow from the clamp's current far beyond the threshold, which the clamp testbench does
not reach (its fit band ends near u = 2). ``benches/cases/clamp_wide.sp`` sweeps u up to 5 at
r = 0.5.

.. list-table::
   :header-rows: 1

   * - corner
     - current at u = 2 / 3 / 4 / 5 (uA)
     - effective d at u = 2 / 3 / 4 / 5
   * - tt
     - 0.69 / 2.50 / 3.70 / 3.72
     - 0.99 / 1.47 / 1.37 / 1.00
   * - ss_cold
     - 0.65 / 2.16 / 2.25 / 2.25
     - 0.93 / 1.27 / 0.83 / 0.61
   * - ss_hot
     - 0.59 / 1.95 / 3.54 / 3.65
     - 0.85 / 1.15 / 1.31 / 0.99
   * - ff_hot
     - 0.77 / 2.47 / 5.34 / 5.62
     - 1.10 / 1.45 / 1.98 / 1.52

The first integrator holds its mean only where the second integrator's input averages to zero, that
is where the clamp current equals u - r = x1 (in units of 1 uA). A clamp with d = 1 and U = 1.3
never reaches that for an input within full scale, so the only solution is x1 near zero. This clamp
does. At ss_cold it gives 2.16 uA at u = 3, above the 2.05 that x1 needs at 0.95 FS, which is the
second operating point seen in the DC runs. With x1 on its rail (about 3.5 units at tt) the clamp
gives 3.70 uA at u = 4, which holds the stream mean at 4.0 - 3.70 = 0.30, as measured, below the
0.5 FS input, so x1 is never driven off the rail. The clamp must give less than u - 1 of current at
every u up to the rail value of x1 at every corner. The tables above were made on that clamp.

The clamp was then mended: each side is sensed on the pair device with the high gate, and the clamp
bench holds |u| - c(u) at 1.1 units or more (``clamp_lock_margin``). On the mended clamp, again on
2026-12-23 with integ1 extracted and the rest schematic:

- ``signoff sim sweeps/cases.toml overload --corner tt,ff_hot`` recovered at both corners (error at
  the end 0.02 and 0.00% FS, recovery 0.25 us). A copy of the same clamp also recovered at ss_cold
  and ss_hot, after the reversed overload and after the full-scale step at tt.
- ``signoff sim signoff/siclide.toml dc_0p9 --corner tt,ss_cold,ss_hot,ff_hot`` met both rows,
  headroom 519 to 713 mV (ss_cold 520 mV).
- c(u) at u = 2, 3, 4, 5 is 0.67, 1.56, 2.12, 2.32 uA at tt and 0.76, 1.79, 2.54, 2.76 uA at ff_hot.

The near-full-scale DC, step and overload tables were not re-run in full on the mended clamp.

Runs
----

Every run was made with ``--samples 0`` on 2026-12-23, at most three at once. The ``CASES`` list of
the Makefile holds the benches and settings, and ``make cases`` runs it in order with ``-j 3``. We
ran its entries ``dc_ss_cold``, ``dc_0p95``, ``overload_hot``, ``overload_1p5`` and ``ramp_bounded``
as they stand, with ``-j 1`` or ``-j 2`` and ``--out build/cases/FOLDER``, and kept their runs with
the clamp working. Every other case ran one run at a time with ``--out build/cases/rerun/NAME``. The
crossings were run with the commands of ``make crossings`` at ``-j 1``.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``signoff sim sweeps/crossings.toml BENCH --corner <the eight crossings>`` for startup, stab1,
       stab2, noise, clamp, comp and dac
     - every row met
   * - ``signoff sim sweeps/cases.toml wake_rails --corner C --at rail=R`` for the four sign-off
       corners and R = 0, 1
     - every start valid
   * - ``signoff sim sweeps/cases.toml overload --corner C`` and ``overload_noclamp --corner C``
       for tt, ss_cold, ss_hot and ff_hot
     - no recovery at tt, ss_hot and ff_hot with the clamp working
   * - ``signoff sim sweeps/cases.toml overload overload_noclamp --corner tt --at over=1.5``
     - both recover
   * - ``signoff sim sweeps/cases.toml step --corner C --at span=S`` for tt and ss_cold and
       S = 1.0, 0.9, and ``step_noclamp --corner tt --at span=1.0``
     - no recovery at tt for the full-scale step with the clamp working
   * - ``signoff sim sweeps/cases.toml ramp --corner C`` for tt, ss_cold and ff_hot, and
       ``ramp_bounded --corner tt,ff_hot``
     - clean starts, references drawing up to 35 mA early in the unbounded ramp
   * - ``signoff sim sweeps/cases.toml dc_level --corner C --at vin=V`` and ``dc_level_noclamp``
       for the levels and corners of the DC table
     - headroom rows missed as listed there
   * - ``signoff sim sweeps/cases.toml clamp_wide --corner tt,ss_cold,ss_hot,ff_hot``
     - figures only, no row

Currents of the references and the input
----------------------------------------

The case ``currents`` (``benches/cases/currents.sp``) converts a 0.3 FS DC input, or holds PD high
throughout, and prints the mean current drawn from each source over 20 to 30 us. Run with
``signoff sim sweeps/cases.toml currents --corner tt,ff_hot --at pd=0,1 --samples 0`` on 2026-12-23
(extracted first integrator). The results are in the datasheet's table of currents
(``doc/datasheet.rst``). Every run completed.
