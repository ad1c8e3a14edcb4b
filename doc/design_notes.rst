Design notes
============

Each note is a failure met while designing, with its cause and the fix that was taken.

Whole circuit
-------------

- **Bench figures read from the wrong folder.** The first ``dc_0p3`` run converted but its figures were
  missing. The post-processing script starts in the project root, while ngspice writes ``wave.txt``
  into the run folder. The script now reads ``$SIGNOFF_DIR/wave.txt``.
- **Transient run time.** A 68 us whole-circuit transient took 8.7 minutes with a 2 ns step ceiling,
  too long for CI. ngspice also lowers ``trtol`` to 1 once an XSPICE device (the sequencer's
  co-simulation) is present. Raising the step ceiling to 20 ns cut the time by a fifth at the same
  accuracy (the first 63 bits were identical to the 2 ns run), and the rest is the cost of each
  Newton step on about 200 BSIM4 devices.
- **Whole-circuit run time with the tuning.** A 68 us ``dc_0p3`` transient at tt took 720 s of CPU,
  against 267 s before the tuning. The equations grew from 2540 to 4113. Over 10 us of conversion
  the powered-down tune cell added about 38 % and the extracted first integrator with its switched
  groups about 25 %. ``option klu`` cut the run by 16 % but moved its figures (mean 0.3004 against
  0.3000, headroom 733.05 against 731.36 mV), so the DC records kept the default solver until the
  judgment below.
- **CI past its time limit.** CI stopped the ``.ci/run`` of commit 108dc57 at its limit of 7200 s,
  where earlier runs of the same circuits had ended in 3035 to 3919 s. A clean-clone run of 1b6b23c
  (the same circuits) on this machine took 10513 s of wall time and 1262 CPU-minutes of user time,
  about 3.3 times the earlier record, and six of the eight zero-input records of ``offset_0fs`` (68 us
  each) stopped at their 45-minute limit. By that run's folders those eight records took about 28 %
  of the time, and about 45 % on the earlier record of cbbe615. The cause is that a project row on
  the input offset read eight whole-circuit transients. ``offset_0fs`` now reads the DC bench
  ``benches/offset.sp`` (integ1 and the DAC on the true references, each DAC level held in turn
  with a servo on the input), whose eight samples take 22 s by the run folders of the clean-clone
  run of 140750f. The zero-input record moved to ``sweeps/cases.toml``, where ``make offset-check``
  reads both on one die.
- **KLU judged against a halved step ceiling.** The trial of ``option klu`` above set it aside for
  moving figures, with no reading of how far the step ceiling itself moves them. Run side by side on
  the tree of commit 108dc57, against the default solver's records of the clean-clone run of 1b6b23c
  (the same circuits): with KLU, ``dc_0p9`` at all four corners and ``dc_0p3`` at tt gave the
  default's bits over all 272 cycles, and no figure moved by more than 0.016 mV (the headroom at tt
  of ``dc_0p9``); with a 10 ns step ceiling, 16 of 272 bits moved at tt in ``dc_0p9`` and 26 in
  ``dc_0p3``, the headrooms by +31.3 and -9.85 mV, X2's range after data-valid by -62.6 mV, and at
  the other corners no bit but the headroom by up to 0.16 mV. The DC records now run with KLU. KLU
  with device bypass (``.option bypass=1``) moved 17 to 30 bits at each corner of ``dc_0p9`` and 127
  at tt of ``dc_0p3``, and the headroom by 10.6 mV at ss_cold and -14.2 mV in ``dc_0p3``, where the
  halved ceiling moved no bit at ss_cold and the headroom by 0.16 and -9.85 mV, so bypass is not
  taken. (``signoff sim`` of both benches on three copies of the tree, integ1 extracted, the other
  blocks on the schematic; the copies are not committed.) The eight mismatch samples of ``dc_0p3``
  were not run side by side: in the clean-clone run of 140750f two of them read one step of the
  record's mean (0.0198 % FS) away from the default solver's run of 1b6b23c, the step by which the
  halved ceiling moved the nominal record, and the row's range, 0 to 0.10 % FS, is unchanged.
- **Runs that repeated each other.** The 0.9 FS wake-up bench ran 38 us of exactly the start that
  the ``dc_0p9`` record already simulates (powered-down operating point, PD released at 0.5 us), and
  the comparator bench ran its 12-step offset search at every corner, where the nominal comparator
  is symmetric (-1.7e-15 mV at tt). ``dc_0p9`` now also prints the wake-up figures, and the search
  is a bench of its own on the mismatch samples. At tt every figure of ``dc_0p9`` and ``comp``, and
  the offsets of two samples, are equal to every printed digit before and after; the wake-up figures
  at 0.9 FS are equal except the states' ranges, which move in the fifth digit because the old bench
  used KLU (``signoff sim signoff/siclide.toml dc_0p9 wake_0p9 --corner tt`` on commit e24958a
  against ``dc_0p9`` on commit 63d4861, and ``comp`` with ``--samples 2`` on e24958a against ``comp
  comp_offset`` on a382123, schematic and extracted integ1).
- **Comparator offset search step.** A 200 ps step ceiling in the offset search's transients moved
  the sampled offsets (0.96 against 0.84 mV in one sample) and lost a decision in another, so the
  search keeps its 50 ps step.
- **Validity after data-valid at 0.9 FS.** Started from zero states with both integrators released
  together, the loop overshoots to about twice its steady X2 swing at 0.9 FS and needs about 70
  cycles to settle, so X2 at data-valid lay 149 to 313 mV outside its later range at ss_cold, ss_hot
  and ff_hot. 24 settling cycles (data-valid at 9.5 us) left 35 to 305 mV. The sequencer now releases
  the second integrator first and the first three cycles later, so the loop starts as a first-order
  one whose bits already follow the input.
- **Validity at 0.9 FS on a fixed release edge.** With RST1 at the third edge after RST, the
  clean-clone ``.ci/run`` of commit aacf136 found X2 at data-valid 93 mV above the range that it keeps
  over the following 100 cycles at tt and 0.9 FS, where a quarter of that range, 89 mV, is allowed,
  so ``wake_valid_0p9`` printed no time. The runs before it had passed with 22 to 24 mV, on windows
  whose range happened to be 480 mV against 357 mV. The first integrator had joined four cycles before
  the first-order loop's first change of bit; that bit took X1 to 0.28 V, which took about 28 cycles
  to unwind at 0.9 FS while X2 rose to 0.47 V. A throwaway discrete-time loop (ideal integrators, the
  DAC half a cycle late; a script that was not committed) failed 88 of 1710 starts with the fixed
  third edge, over -0.97 to 0.97 FS, a Ts 0.355 to 0.40, k Ts 0.8 to 1.28, five comparator offsets
  and both bits at RST's fall, and no fixed edge from 0 to 8 passed them all. RST1 now falls at the
  edge after the first-order loop's first change of bit, from the third edge after RST's fall and at
  the eighth at the latest. In the same script none of the 1710 starts failed, with the largest X2
  excess at 19 % of its range. On transistors X1 and X2 at data-valid lie inside their later ranges
  at every corner at 0.9 FS and at tt at 0.3 FS (``signoff sim signoff/siclide.toml dc_0p9`` at each
  corner and ``wake --corner tt`` on the tree of commit dcb222f, integ1 extracted, the other blocks
  on the schematic).
- **Comparison read as a redirect.** The first tune search deck printed no code and ngspice stopped
  with "ambiguous output redirect", because ``>`` and ``<`` inside a ``.control`` expression are
  taken as redirections. The decks compare with ``gt`` and ``lt``.
- **Second integrator at VDD near full scale.** With k Ts tuned to 1.0 at ss_cold, 0.95 and 0.97 FS DC
  brought X2P within 1.2 mV of VDD, where the untuned circuit (k Ts 0.8) kept 0.97 FS clear, because
  the last integrator's 9 to 10 units now take more volts on 1.62 V. Not mended: it needs a smaller e
  unit (a larger C2 with the comparator's divider rescaled). After the staged reset release 0.95 FS
  keeps 474 mV, and 0.97 FS still comes within 1.5 mV of VDD (``make cases`` entry ``dc_ss_cold`` on
  commit fd98d6b).
- **Zero tolerance in the validity check.** With no tolerance the first-cycles check failed steady
  transistor streams: started anywhere from 40 cycles after reset, the first 16 cycles left the later
  band by up to 0.88 units and X2 its range by up to 23 % of it, because the transistor loop is only
  nearly periodic. The tolerances are 1 unit and a quarter of the range.

Integrators
-----------

- **PMOS second stage.** A PMOS second stage put the first-stage drains near 0.4 V at ss_cold, with
  the input pair in triode, because pfet_01v8 needs about 1.1 to 1.2 V of gate drive there. The second
  stage is now NMOS at a high Vgs with PMOS current-source loads.
- **Noisy first-stage loads.** Short PMOS loads driven by the CMFB gave 9 uVrms each and 21 uVrms in
  all at tt. The loads are now long fixed devices (l = 6 um) with their own bias, and the CMFB acts on
  a third of the tail, where its noise is common mode.
- **Stability read through the wrong node.** Driving the summing nodes directly was polluted by
  feed-through in C1 and read 14 degrees. The benches now take the return ratio of the input pair's
  gm (and of the CMFB sense device for the common-mode loop). On that measure a 2 k nulling resistor
  gave 52 degrees at ff_hot, so it became 4 k, and the second integrator's Miller capacitor went from
  1.5 to 1 pF to cross above 20 MHz at ss.
- **Power-down leakage of the reset gating.** Minimum-length logic PMOS leaked 0.2 uA per integrator
  at ff_hot. They are now hvt at l = 1 um, with NMOS at l = 0.5 um (hvt at 0.5 um is outside the
  model's range at ss).
- **DAC selectors at the common mode.** With both references at 0.9 V the selectors are nearly off at
  1.62 V, and the noise bench lost the DAC resistors' noise at ss_cold (its resistor check caught it).
  The noise and stability benches replace each selector by its 150 ohm on-resistance.
- **Noise breakdown lost on extraction.** The noise bench summed the contributions of the input and
  DAC resistors by instance name and checked them against the 16kTR floor. The extracted netlist
  renumbers every device, so those names are gone. The bench now takes the floor from a replica
  resistor's value, checks the replica's own noise against 4kTR, and fails if the total lies below the
  floor. It prints the rest as one excess figure.
- **False operating point.** The integrators can hold themselves with both outputs at VSS and the
  input pair off. ngspice's operating point found that state at ss_cold in the noise bench. The bench
  servo is limited to 50 mV and the outputs get nodesets, and the operating-point check fails the bench
  if the state is ever found. Every whole-circuit transient so far has woken from power-down correctly.
- **Standard PMOS in the group switches.** A transmission gate with the reset switch's standard PMOS
  measured 262 kohm at w = 10 um, 0.9 V and ss_cold, because both devices are near cut-off at mid-rail
  on 1.62 V at -40 C. Both devices of the group switches are lvt.
- **Phase margin at the largest code.** With C1 at code 15 the first integrator's differential margin
  at ff_hot read 52.1 degrees, because the Miller units at the far end of row 0 added about 50 fF to
  D1P and D1N. They moved next to the resistors, for 56.4 degrees.

Block layouts
-------------

- **Snaked resistor ends open in LVS.** The generator's snaked res_high_po_0p69 has no contact from
  its local interconnect to metal1 at the ends. The script paints the contact and metal1 wherever a
  resistor end lacks them.
- **MIM to metal3 spacing (capm.11).** The bottom-contact strip of one MIM column came within 1.34 um
  of the next column's plate. The columns are further apart.
- **Metal2 spacing at the small devices (met2.2).** Gate and drain straps of the 0.42 um devices came
  too close. The strap overhang at the terminal end is 0.16 um.
- **Port labels on via2.** The first labels landed on a via and did not name the track. They now sit
  on bare metal3.
- **MIM overlap capacitance in the extraction.** Magic's rules for the PDK add metal4 to metal3
  overlap capacitance under every MIM top plate, although the plate shields the two metals. It adds
  about 550 fF (4.4%) across each C1 and 89 fF across each Miller capacitor, and lowers the extracted
  a Ts by 4 to 5%. We keep it in the netlist that every bench simulates, because it only errs towards a
  slower first integrator.
- **Minimum-length switch NMOS.** The first LVS of the redrawn integrator shorted the group nodes to
  X1P and X1N. Below l = 0.28 um the kit's generator alternates the gate contacts top and bottom, and
  the script read the bottom ones as source and drain stripes. The switch NMOS is l = 0.35 um, which
  also conducts better near 0.9 V at ss_cold (156 against 187 ohm).

- **Second integrator at its low state.** The first extracted run at ff_hot held X2P and X2N at
  60 mV under reset (design review 35). A start-up guard on CMS now pulls D1P and D1N down. Switched
  pull-downs on SU, the first version, slammed the second stage off and set up a common-mode
  oscillation of 0.13 to 1.83 V at ss_cold and ff_hot; a 1:20 mirror from a diode on SU releases
  smoothly.
- **Extracted C2 above the drawn one.** The MIM overlap term and the coupling of the group tracks
  added about 7 % to C2, and k Ts at code 6 read 0.938. A 10.92 um unit put it on 1.000, but the
  whole circuit simulates integ2 on the schematic, where that unit alone moved the tuned k Ts by
  +7 %, so the unit first stayed 11.29 um and the drawn block missed its row at ss_cold (0.765). The
  unit is now 10.92 um, and the benches that simulate integ2 on the schematic add its extracted
  summing-node capacitance as ``integ2_wires``; the tuned k Ts then reads 0.8 to 1.9 % high on the
  schematic, where the old unit read -0.3 to +0.3 % on the schematic and about 7 % low drawn.
- **X2 load estimated three times low.** The whole circuit gave X2 45 fF to substrate (C2's bottom
  plates by area and some wiring), the block decks 170 fF and the DAC-edge deck 120 fF, while the
  drawn integ2 holds 141 and 165 fF. The estimate took the plates' area term and a guess at the
  wiring; where the rest of the extracted capacitance sits was not broken down. The extracted values are now in ``integ2_wires`` for every bench that simulates integ2 on
  the schematic, with 20 fF of wiring between the blocks (design review 41).
- **Second integrator's phase margin, extracted.** ``stab2`` fell to 45.6 deg at ff_hot, mostly from
  the capacitance on D1P, D1N, X2P and X2N. The nulling resistors went from 2.6 k to 5.1 k.
- **Whole-circuit run time with three more blocks extracted.** With integ2, the comparator and the
  DAC extracted the whole-circuit transients ran 4 to 20 times longer (pd_leak at ff_hot 54 against
  2.3 minutes on busy cores) and the clean-clone run of commit b24cbd4 was stopped. Each block alone
  roughly doubled pd_leak. The whole circuit keeps those three on the schematic for now. Measured
  alone on the machine later, all four extracted took 1.6 times the CPU of the first 15 us of
  ``dc_0p3`` at tt (283 against 180 s), and pd_leak at ff_hot took 234 s of user time beside other
  runs (about 160 s in the CI run of bbae00f), so the 4 to 20 times came mostly from the shared
  cores of that run.
- **Timed-out runs of make extracted.** The first ``make extracted`` (commit 1f339b3) ran beside a
  clean-clone CI run and, for part of its length, at a lower priority. Eight ``dc_0`` samples, one
  ``dc_0p3`` run, ``agree`` at tt and some tune runs passed their benches' time limits, four rows and
  two faults were left without a verdict, and the run ended SIGNOFF FAIL. Those runs were repeated by
  hand at normal priority (``doc/layout.rst``); the target is to be run alone on the machine.
- **Comparator offset from its wiring.** The first comparator layout had about -3 mV of systematic
  offset and missed the 1 mV decisions at ff_hot. CKSA coupled more to OB than to OA, and DB carried
  more capacitance than DA. A four-finger ABBA pair gave DB twice the drain area, so the pair is one
  diffusion XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1, and each switching track beside DA, DB, OA or OB has an
  unstrapped copy at the same distance on the other side.

Bias and clamp
--------------

- **Bias leakage in power-down.** The internal PD inverter's short PMOS leaked 39 nA at ff_hot. A long
  hvt device and a longer series start-up switch bring the cell to about 1 nA.
- **Slow start-up at ss_cold.** The injector was too weak at 1.62 V and -40 C (1.2 us). A wider
  injector gives 0.53 us.
- **Clamp headroom.** PMOS diode loads on the pair drains need about 1.2 V of gate drive at ss_cold,
  which put the drains below the pair sources. The pairs now fold into PMOS cascodes.
- **Threshold moving with the corner.** U spread from 1.205 to 1.305 because the replica mirror had
  unequal drain voltages. The comparison moved to the other drain with an NMOS rectifier sized near
  the mirror's drain voltage, and U now spans 1.29 to 1.32.
- **Curved clamp gain.** The low-gate side's tail left saturation at the end of the range, which made d
  too high and curved. The pair bodies are tied to their sources and the tails are wider. At ss devices
  with low resistors and -40 C, d was 1.65, and wider pairs (w = 64 um) bring it to 1.21.
- **Threshold mismatch.** U had a sigma of 0.12 to 0.20 over mismatch, dominated by the PMOS fold
  sources. Larger sources, tails and mirrors bring it to 0.035 to 0.06, which is still more than the
  plan's ±0.1 untrimmed allows for 3 sigma.
- **Threshold mismatch, second round.** Over 8 samples at tt U spread from 1.22 to 1.38. The spread
  comes from current mismatch in the fold sources, the tails and the threshold mirror, referred to the
  input through three times the degeneration resistor (1 nA moves U by about 0.002). The pairs, the
  divider and the ladder add under 0.003 each. Longer devices at the same gate area brought the sigma
  from 0.060 to 0.038 and the spread to 1.24 to 1.36. More gate area (95 pF on the PMOS bias node)
  left the clamp unsettled 15 us after power-down release, so it was not kept. 3 sigma is still
  0.11, just over the plan's 0.1 untrimmed.
- **Halved degeneration resistor.** Halving it lowers the mismatch gain, but at ss_cold the 1.66 uA
  tail is then fully steered at the threshold and U fell to 0.59. It was not kept.
- **Mismatch draws in analysis decks.** Decks run by ngspice outside the sign-off drew other mismatch
  samples. The sign-off runs ngspice with ``set ngbehavior=hsa`` in its ``.spiceinit``, and with that
  setting the predictions matched the samples within 0.003.

- **Lock-up after an overload.** After 1.1 FS the loop held x1 on its rail at tt, ss_hot and
  ff_hot, and at 0.9 FS at ss_cold it settled with x1 at 2.2 units (headroom 44 mV). Each side's
  current was taken from the pair device whose gate falls, and its tail left saturation near
  \|u\| = 2.4, so c(u) rose two to three times faster than d = 1 up to the tail's ceiling and exceeded
  u - r. The current is now sensed on the device with the high gate, with PMOS hvt rectifiers, and a
  row holds \|u\| - c(u) at 1.1 units or more.
- **Clamp cascode bias at the crossings, first attempt.** At 1.62 V with low resistors XMT5 keeps
  4 to 12 mV of saturation margin (-19 mV at ``ss_rc_low_hot``), because its drain sits a fixed
  resistor's drop below a W/L 1 PMOS diode and both drops grow with the bias current. With the diode
  and the folding sources at W/L 2 the margin was at least 57 mV at every crossing and the clamp's U,
  d and lock margin moved by less than 0.004 (``signoff sim sweeps/crossings.toml clamp``), but the
  clean-clone ``.ci/run`` of that commit (b58f4da) missed ``swing_agreement`` at ss_cold, 10.05 %
  against 8.48 % before, because the loop settled into another bit pattern. The change was
  reverted, and the miss at the crossings stays listed in ``signoff/pending``.
- **Clamp cascode bias, second attempt.** After RST1 came to fall on the first change of bit, the
  same W/L 2 sizes gave swing agreement 3.2, 2.8 and 0.07 % at tt, ss_hot and ff_hot, but at
  ss_cold the agree bench's DAC-edge deck found x1 curved between 3.446 and 3.621 us, so the bench
  gave no figure (``signoff sim signoff/siclide.toml agree`` at each corner on commit c09b811 with
  the sizes applied, not committed). The committed clamp gives 0.57 % there. Not traced; the sizes
  were not taken.

Comparator and DAC
------------------

- **Source resistance changed c.** A 1 k source for X2 adds to the 18 k leg of the summing divider and
  raised c by 5.5%. The second integrator's closed-loop output resistance must stay well below 1 k, and
  the comparator bench drives through 100 ohm.
- **Input correction hiding a wrong DAC leg.** The comparator bench trims e so that the gates see
  exactly ±1 mV, which would also cancel a DAC leg of the wrong sign. The bench now fails when its first
  run misses the target by more than 1 mV.
- **Coarse time step.** A 0.2 ns step made false decisions that looked like 2 mV of hysteresis. The
  bench uses 50 ps, checked against 20 ps.
- **Offset search on a fixed stimulus.** The first offset search failed every sample with more than
  about 1 mV of offset, because its first run assumed that each edge decided as planned. The 1 mV
  edges and the DAC-leg check are now placed about the measured offset.
- **meas results read as figures.** ngspice prints every ``meas`` result as ``name = value``, which the
  sign-off reads as a figure. Every ``meas`` in the benches writes to /dev/null.

Model and its benches
---------------------

- **Time steps drifting off the clock.** With a 1 ps time precision the model's step of 250 ns / 32 was
  rounded, and the steps slid along the clock by half a nanosecond in every thousand. Edges were then
  seen a step early or late at random, which read as a white floor and 63 dB at -6 dBFS. The model and
  its testbench use a 1 fs precision, in which every step and half step is exact.
- **Clamp acting in the AC fixture.** The shared fixture of the noise, stability and model benches held
  both references at the common mode, and the clamp takes its threshold from a ladder on them. Its dead
  zone closed, so the clamp acted on the second integrator around zero. The integ2 rate read 0.63 of its
  design value in the first model deck, which is how it was found. The clamp's ladder now takes the
  true references in the fixture. The noise at tt fell from 15.83 to 15.41 uVrms and the phase
  margins did not move.
- **Open X2 in the AC fixture.** The fixture holds X2 with a servo that crosses over near 0.3 Hz, so
  between about 1 Hz and a few hundred hertz X2 runs open and drives the comparator's divider, whose
  current reaches the first integrator through the 10 ohm reference lines. The first integrator's
  transfer then showed a DC gain of 40. The model decks read each OTA's gain from its output over its
  own summing nodes.
- **Top-level cells missing in a command bench.** A command bench gets only the cells that it lists,
  and the top level also uses the kit's hd buffer for RST and DV. The agreement bench lists it.
- **Loop timing bound to the step grid.** The model switched the DAC at the first step after the
  falling edge (3.9 ns late) and stepped each lag as a fraction of the distance to go, which delays a
  ramp by only 4.7 ns for the 7.8 ns time constant of integ1 at ff_hot. The comparator read e a step
  late as well. Its x1 swing at 0.5 FS, 20 kHz was 11 % below the transistors' at ff_hot. A new deck
  (``dac_edge``) flips the comparator's input every clock and showed the DAC crossing zero 0.7 to
  2.5 ns after the falling edge, and x1 turning at the DAC edge plus 1 / (2 pi fu1), as a first-order
  lag would. The model now places both edges exactly within the step, takes td from that deck, and
  solves its lags exactly for a ramp. Its x1 swing at ff_hot moved by less than 1 %, so this was not
  the cause of the disagreement (see the next note).
- **Noise on one side of the agreement.** The agreement bench ran the model with its seeded input
  noise, while ngspice's devices make no noise in a transient. The noise moves the bit pattern, and
  at ff_hot the model's x1 swing read 151.9 to 160.3 mV over eight seeds. The model was then fed the
  transistors' own bit stream (a one-off script on the recorded run, not kept) and gave their x1
  swing within 0.1 %, and the transistors' e - c y at each rising edge predicted 398 of their 400
  bits. The agreement bench now runs the model without its input noise.
- **SNDR margin at ff_hot.** With the exact timing the model's SNDR at -6 dBFS at ff_hot spread from
  72.8 to 76.5 dB over eight noise seeds (mean 74.8 dB), so two seeds missed the specification's
  74 dB. A larger direct term suits the faster, higher-gain loop at ff_hot and costs a little at
  ss_hot. The comparator's DAC resistors went from 500 k to 444 k, for c = 0.45.
- **Sequencer not loaded in a command bench.** The composed deck included ``spice/siclide.spice`` as a
  file, so its ``$ROOT`` reached ngspice unfilled, Icarus found no sequencer, and the run went on with
  RST and DV undriven. The bench now writes the project's included files inline with ``$ROOT`` filled
  in, fails on "unable to open", and fails when DV has not risen by the end of settling.
- **Agreement lost to the staged release.** With the tuning and the staged reset release the x1
  swing at tt read 10.7 % apart (107.4 mV on the transistors, 95.9 mV in the model), because the
  model converted from t = 0 without a reset while the transistors' first integrator joined the loop
  three cycles after the second, and the loop settled into another bit pattern. The model has a
  reset for each integrator, released where the record's RST and RST1 fall, and its clock starts at
  CLK's first rise, where it used to rise half a period late. tt then read 5.7 % and ss_cold 8.6 %
  (``agree`` on commit a064862, model against extracted integ1).

Tune cell
---------

- **Standard PMOS input pair.** A pfet_01v8 input pair pushed the tail to 1.71 V and left the bias
  mirror in triode (7.3 uA of 10 at tt), because it needs about 1.13 V of gate drive at tt and 1.24 V
  at ss_cold. The input pair and the followers are lvt.
- **Trip moving with the code.** A PMOS StrongARM driven straight from OUT and VTH saw unequal
  kickback, since OUT's load depends on the groups switched in (about 9 mV of apparent offset at tt).
  Equal followers now drive an NMOS StrongARM.
- **Slow reset.** The bank was not discharged before the next trial, which moved the trip by about
  0.4 LSB at ss_hot, because a 2 um reset switch and narrow group switches near 0.6 V conduct poorly
  on 1.62 V. The reset switch is 16 um and the group switches 2, 2, 4 and 8 um.
- **Metastable reset.** After a near tie at ff_hot the replica was never reset, because the reset
  waited for the comparator's decision. The reset now starts a fixed RC delay after the comparator's
  clock.
- **Lost charge.** The virtual ground sat 29 mV off during the ramp and lost 3.6 % of the charge, with a
  1.5 pF Miller capacitor and a weak input pair. A 40/0.5 pair and 0.8 pF bring the loss to about
  1.2 %, and its change over the corners lies within the tracking.
- **Clock in power-down.** The clock charged an internal node of a gate from VDD in power-down,
  because CLK drove the input whose PMOS sits at VDD. PD drives that input in every gate that CLK
  reaches.
- **Threshold shift against the fixed part.** Moving the trip by one LSB with the threshold is right
  at tt only and returned 2 for 3 at ss_cold on paper. The replica's fixed part is 14 units and a half
  unit, so the trip falls at code x + 0.5 for every RC spread.
- **Code spread over mismatch.** One of eight mismatch samples at tt chose code 8 where 6 lay
  nearest, so its a Ts read 7.4 % low, because the replica's trip moves only about 7.5 mV a code and
  the offsets at OUT added up the same way in that sample. Switching off one device group's mismatch
  at a time in that sample's search deck gave sigmas of about 4.6 mV for the OTA (4.3 mV from its
  input pair), 4 mV for the StrongARM (nearly all from the minimum-size cross-coupled NMOS, not its
  input pair) and 2.7 mV for the followers, with the resistors and capacitors below 0.3 mV. The OTA
  pair is now 80 um2 at the same W/L and the cross-coupled NMOS four times the minimum area, and
  every sample's tuned a Ts lies within -3.3 to +0.7 % of 0.377 (``signoff sim
  signoff/siclide.toml tune --corner tt --samples 8`` on commit b1b6334, extracted integ1). Sample 2
  still lies about 0.35 of a code from choosing 8. Longer load mirrors (XM3 to XM6 at l = 2) and
  larger followers with a larger StrongARM pair were tried in the same decks and left less margin.

Sequencer testbench
-------------------

- **String lifetime.** Icarus rejected ``automatic string label = ...`` inside a loop of the initial
  block, since it does not support overriding the lifetime there. The string is declared without an
  initialiser and assigned on the next line.
- **Padded labels.** A conditional between two string literals of different lengths printed the
  shorter one padded with spaces, as Verilog pads to the wider operand. Only the word is chosen now,
  inside ``$sformatf``.
