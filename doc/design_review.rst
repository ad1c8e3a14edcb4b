Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it by hand and
with a behavioural model of the normalised loop. A second reading of the plan added the last two
cases, and readings of the landed circuits added the rest. Each case below failed the plan or the
circuit as first written. The table gives the fix that was taken and the
run that now covers it. A case marked "not built" is carried in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - At ss_hot the four 100 k resistors grow to 117.5 k and give 13.6 uVrms. An OTA1 budget of
       12 uVrms counts twice through the noise gain of 2 and grows with temperature, so the total
       reaches 30 uVrms.
     - OTA1 is budgeted at 8 uVrms at the worst corner with a large NMOS input pair. The total is
       then about 21 uVrms.
     - ``noise`` at every corner, which prints each contribution and the resistors' 16kTR floor
   * - 2
     - serious
     - A noise or stability bench with the DAC at a static code rails the first integrator, and an
       integrator with no DC feedback rails on its own offset. ``.noise`` then linearises a railed
       OTA.
     - The references sit at the common mode and a bench-side servo below 1 Hz holds X1 at zero.
       The bench fails when abs(X1P - X1N) exceeds 10 mV at the operating point.
     - ``noise``, ``stab1`` and ``stab2`` operating-point check
   * - 3
     - serious
     - A series-R zero in the second integrator moves with the RC spread. At ff the SQNR falls to
       71.6 dB, below the 74 dB row.
     - The half-period delay is absorbed by a direct term c at the comparator input, set by a
       resistor ratio and fed by a third DAC selector (see ``doc/loop.rst``).
     - ``comp`` divider; the model's SNDR over the corners is not built yet
   * - 4
     - serious
     - With a nulling resistor of 36 k in its feedback, OTA2 sees a pole at its summing node and
       keeps only 28 to 49 degrees of phase margin.
     - No series resistor in the second integrator. Resistors of 250 k and more are drawn at
       0.69 um or less, and the stability benches carry the resistor parasitics.
     - ``stab2`` at every corner
   * - 5
     - serious
     - A comparator clocked through power-down takes 0.4 to 0.8 uA at ff_hot, which with the
       leakage misses the 1 uA row.
     - The comparator has a PD input that gates its clock inside. The StrongARM rests in precharge
       and BS holds.
     - ``pd_leak`` with the clock running
   * - 6
     - serious
     - Power-down with the reset switches closed joins each OTA output to the input through 100 k.
       The floating second-stage gate then turns the output PMOS on at ff_hot and draws 21.6 uA.
     - Every second-stage gate and CMFB output is pulled to its off rail in power-down. The reset
       switches close only for RST high and PD low, and the DAC switches and the clamp's ladder
       open.
     - ``pd_leak`` at both input polarities, with the input current printed
   * - 7
     - serious
     - A clamp with a separate input pair for r sees 0.9 V differential at 0.9 FS and is fully
       switched, so it cannot form u = r + x1 at the threshold. A threshold near 1.1 also acts in
       normal operation.
     - A res_high_po divider forms u/3, degenerated pairs set the dead zone, and U = 1.3 comes from
       a ladder on the references.
     - ``dc_0p9`` headroom and ``clamp``
   * - 8
     - minor
     - At 0.95 FS the second integrator reaches about 10 units, close to the rail at ss_cold. A step
       from -FS to +FS ratchets x1.
     - Recorded as listed cases outside CI.
     - ``dc_level`` and ``step`` in ``make cases``, recorded in ``doc/cases.rst``
   * - 9
     - minor
     - References present while VDD ramps forward-bias the PMOS selector junctions.
     - The datasheet bounds the references and input to VDD + 0.3 V, and a ramp case is recorded.
     - ``ramp`` and ``ramp_bounded`` in ``make cases`` (see case 19)
   * - 10
     - minor
     - Power coming up with PD low leaves the sequencer's flops unknown, so DV can rise before any
       reset.
     - PD must be high through the supply ramp. The reset test in Icarus asserts PD.
     - ``wake`` starts in power-down; the Icarus reset test is not built
   * - 11
     - minor
     - The stretch rows (15 uVrms and 80 dB) are out of reach with 100 k resistors and this noise
       transfer function.
     - Recorded as the limit of this architecture.
     - stretch rows printed
   * - 12
     - minor
     - About 22 whole-circuit transients fit the 30 minutes of CI only if one 250-cycle run takes
       under 5 minutes.
     - Each transient saves only the nodes that it measures, and the run time of ``dc_0p3`` at tt
       is recorded in the README.
     - ``dc_0p3`` run time
   * - 13
     - serious
     - The wake-up row passed even with a modulator that never restarts. The sequencer only counts
       cycles, so DV rises at 7.5 us whatever the analog blocks do, and the bench began in
       power-down, so a real burst was never run.
     - ``wake`` converts first, powers down and is released. It prints ``t_valid_us`` only when the
       sinc2 mean over the 200 cycles after DV is within 2% of full scale, and that error has its
       own row.
     - ``wake`` and the ``wake_error`` row at every corner
   * - 14
     - serious
     - Every row passed with the clamp disconnected. At 0.9 FS u peaks near 1.28, so the clamp
       hardly acts, and the first integrator still sets the mean.
     - A clamp bench holds U within 1.2 to 1.4 and d within 0.7 to 1.3, with the right sign, for
       both polarities at every corner. A disconnected clamp is planted as a fault.
     - ``clamp`` rows and the ``clamp_open`` fault
   * - 15
     - serious
     - A gap between telemetry bursts lasts milliseconds, but ``wake`` powered down for 5 us only.
       The floating integrator outputs can drift to a rail, and ``.op`` had found a state with both
       first-integrator outputs at VSS.
     - The whole circuit is started in power-down with all four integrator outputs at VSS, and again
       at VDD, at every corner. Every start gave a valid stream 7.50 us after release, so the false
       state was not reached from any of these starts. From VDD, X1 leaves the rail 0.75 us before
       RST falls at ss_cold, which is the smallest margin.
     - ``wake_rails`` in ``make cases``, recorded in ``doc/cases.rst``
   * - 16
     - minor
     - The clamp hardly acts in this second-order loop. At 0.9 FS it changes neither the error nor
       the headroom at tt.
     - The overload and near-full-scale cases run with the clamp working and with it held in
       power-down, and ``doc/cases.rst`` states what it changes. The model's curve of SNDR against
       amplitude both ways is not built.
     - ``overload``, ``step`` and ``dc_level`` with their ``_noclamp`` twins in ``make cases``
   * - 17
     - minor
     - The clamp threshold's mismatch sigma was 0.035 to 0.06 units, so 1.2 to 1.4 was not held at
       3 sigma, and no row had samples.
     - Longer current sources at the same gate area in the threshold path. The clamp rows have
       companions over 8 fixed-seed samples at tt.
     - ``clamp_*_mismatch`` rows
   * - 18
     - serious
     - After 1.1 FS for 20 us and a return to 0.5 FS the loop never recovered at tt, ss_hot and
       ff_hot, and a step from -FS to +FS locked at tt. Beyond its knee the clamp's current grew
       two to three times faster than d = 1, so with x1 on its rail the clamp current exceeded
       u - r. The second integrator then held a mean below r, and x1 was never driven off the rail.
       The same balance held x1 at 2.2 to 2.4 units at 0.9 FS at ss_cold (headroom 44 mV).
     - Each side of the clamp is sensed on the pair device with the high gate, whose tail keeps its
       headroom, so beyond the knee c(u) only flattens. A new row holds \|u\| - c(u) at 1.1 units or
       more from U to 5 units. It reads 1.21 to 1.30 over the corners, and the overload recovers at
       every corner.
     - ``clamp_lock_margin`` rows, ``overload`` and ``dc_level`` in ``make cases``
   * - 19
     - minor
     - With the references at full value while VDD ramps from zero, VREFP sinks up to 35 mA through
       the selector junctions (ff_hot), until VDD passes 1.0 to 1.3 V.
     - The datasheet bounds the references and the input to VDD + 0.3 V. Within that bound the
       peak is 22 uA at ff_hot, and every start is clean.
     - ``ramp`` and ``ramp_bounded`` in ``make cases``
   * - 20
     - minor
     - The AC fixture of the noise and stability benches held both references at the common mode,
       which also closed the clamp's dead zone, so every AC bench ran the clamp as a gain of about 0.4
       on the second integrator and added its noise.
     - The clamp's ladder takes the true references in the fixture. Noise at tt fell from 15.83 to
       15.41 uVrms.
     - ``noise``, ``stab1``, ``stab2``, and ``integ2_ac`` in the ``model`` bench, whose k Ts reads
       0.98 at tt
   * - 21
     - serious
     - Over the corners' RC spread (a Ts from 0.29 to 0.48) the model's SNDR at -6 dBFS, with c = 0.4,
       averaged 74.4 dB at ff_hot over eight noise seeds, and single seeds read down to 72.4 dB,
       below the specification's 74 dB. The quantization noise sets it, because a Ts · k Ts is
       about 0.4, and the fast, high-gain loop at ff_hot wants a larger direct term.
     - The comparator's DAC resistors went from 500 k to 444 k, for c = 0.45. The worst corner is
       then ss_hot, with a mean of 75.2 dB and single seeds down to 73.6 dB, so about a decibel of
       margin remains. The stretch row of 80 dB is missed everywhere.
     - ``model`` bench, ``make sweep-corners``, ``make sweep-tsc``
   * - 22
     - serious
     - The agreement bench compared the model, run with its seeded input noise, against transistors
       that make no noise in a transient. The noise alone spread the model's x1 swing at ff_hot over
       5 % of its value, and the row read 11.0 % there. The difference had first been put down to
       loop delay in the transistors that the model lacked.
     - The model runs without its input noise in the agreement bench, and its edges and lags are
       exact. The model fed with the transistors' bit stream gives their swing within 0.1 %.
     - ``agree`` bench, ``dac_edge`` deck in the ``model`` and ``agree`` benches

   * - 23
     - serious
     - The stability benches folded a negative phase margin into 180 to 360 degrees. With the first
       integrator's Miller capacitors cut to about 32 fF a unit, ``stab1`` at tt printed 296.6 and
       281.3 degrees and both rows passed, while the first integrator oscillated at 2.5 V peak to peak.
     - The crossover phase is folded into (-360, 0], and a margin of 180 or more prints 360 lower,
       so the cut capacitors read -63.4 and -78.7 degrees. The planted fault ``integ1_miller_small``
       draws them as 4 um units in the layout script and the schematic.
     - ``pm_dm1``, ``pm_cm1``, ``pm_dm2``, ``pm_cm2`` at every corner; fault ``integ1_miller_small``
       (-40.8 degrees at tt on the extracted layout)
   * - 24
     - serious
     - Validity after data-valid was the sinc2 mean of 200 cycles, whose triangular weights barely
       count the first cycles. A 0.3 FS stream stuck at -1 for its first 17 cycles read 1.76 % and
       passed, and the wake bench began from a short power-down.
     - The first 16 cycles after data-valid are judged against the band that the running sum of bit
       minus mean keeps over the 100 cycles after them, so a stream wrong early starts outside it,
       and X1 and X2 at data-valid must lie in the range that they keep over those cycles. The
       tolerances (1 unit of charge, a quarter of the range) sit just above what steady transistor
       streams show, so two or more wrong bits are caught and a single one is not (listed misses in
       the unit tests). The wake bench starts from the operating point with PD high, and a 0.9 FS case
       runs at every corner. At 0.9 FS the loop overshot and was still settling at data-valid, so the
       sequencer releases the first integrator after the second (RST1); since case 40 it does so
       at the edge after the first-order loop's first change of bit.
     - ``wake_valid``, ``wake_error``, ``wake_valid_0p9``, ``wake_error_0p9``; unit tests in
       ``tests/test_bitstream.py``
   * - 25
     - minor
     - The CMFB sense and reference resistors of both integrators are 250 k at l = 529.7, not the
       500 k that their comments stated, and each DAC pair is bridged by 500 k.
     - The comments now state 250 k and the 500 k bridge. The values were kept, since every signed-off
       figure rests on them.
     - ``stab1``, ``stab2``, ``noise``
   * - 26
     - minor
     - The clamp's cascode bias device XMT5 had 8 mV of saturation margin at ss_cold and -18 mV at
       ss_hot, because the PMOS diode of W/L 0.5 takes 1.4 V of gate drive at ss.
     - The fold sources and their diode are W/L 1 (w = 16, l = 16), which lifts the cascode gate.
       The margin is 72 mV at ss_cold and 64 mV at ss_hot, and U and d moved by less than 0.01.
     - ``clamp`` prints ``t5_margin_mv`` at every corner
   * - 27
     - serious
     - Over the corners a Ts ran from 0.289 to 0.477, so a Ts · k Ts fell to 0.59 of tt at ss_hot,
       where the model's SNDR at -6 dBFS read 73.6 to 76.1 dB over eight seeds.
     - Both integrating capacitors are tuned at every wake-up to the code that the tune cell's
       search finds, and the SNDR rows take the lowest of four seeds.
     - ``tune_ats``, ``tune_kts``, ``tune_code``; ``sndr_m6dbfs`` and ``sndr_0p8fs`` on four seeds
   * - 28
     - serious
     - A one-threshold search over a linear law ends on a boundary, not on the nearest code.
     - Half a unit is added to the replica's bank in every trial and its fixed part is 14 units, so
       the trip falls at code x + 0.5 for the integrators' ideal code x, and the search returns the
       nearest code at every RC spread.
     - ``tune_code`` at every corner and ``tune`` at the crossings
   * - 29
     - serious
     - A passive replica RC counts the parasitics of its node, which the integrators' virtual grounds
       do not.
     - The replica is an integrator with the first integrator's resistor and MIM unit. The chosen
       code is compared with the one that the first integrator's AC deck finds nearest.
     - ``tune_code``, ``tune_ats``, ``tune_ats_mismatch``
   * - 30
     - serious
     - If PD in mid-search kept the last code, TUNE would be unknown after power-up.
     - PD clears the search register and TUNE to 1000, and the code reaches TUNE only at the last
       reading, one cycle before RST falls.
     - ``seq_reset``, ``seq_bench``
   * - 31
     - serious
     - Lengthening the wake-up would move data-valid and reset past the ends of every whole-circuit
       record.
     - The search runs within the 12-cycle reset window, so RST and DV keep their cycles and the
       wake-up stays 7.5 us.
     - every whole-circuit row
   * - 32
     - moderate
     - The tune cell and the bank switches add devices to every whole-circuit transient.
     - The tuned a Ts is taken from a block deck (tune cell and sequencer, then the AC deck), and
       the half-C2 fault is aimed at the short ``tune`` bench. The 0.9 FS wake-up figures come from
       the ``dc_0p9`` record, and the comparator's offset search runs on the mismatch samples only.
       ``.ci/run`` took 667 CPU-minutes on commit 2aab9e7 and 337 on commit cbbe615, against the
       budget of 200.
     - CI record in the README; the budget is listed in ``signoff/pending``
   * - 33
     - serious
     - ``make run`` failed on a fresh clone because the configuration names the first integrator's
       GDS, which only ``make layout`` built.
     - Every make target that simulates builds the layout and the RTL first.
     - ``make run`` from a fresh clone with an empty HOME (commit 8afdfe5, 2026-12-24: exit 0, 0.3 FS
       error 0.02 % FS and 0.901 mW at tt)
   * - 34
     - moderate
     - At the crossings with low resistors or a low supply the clamp's cascode bias device XMT5 keeps
       45 mV (``ss_cold_typ``), 12 mV (``ss_rc_low_cold``), 4 mV (``ff_hot_low_vdd``) and -19 mV
       (``ss_rc_low_hot``) of saturation margin, because its drain sits a fixed resistor's drop below
       a PMOS diode, and both drops grow with the bias current when the resistors are low.
     - Not built. W/L 2 for the diode and the folding sources held 57 mV at every crossing but moved
       the swing agreement at ss_cold past its limit in the whole run, and was reverted. Tried again
       after case 40, it left the agree bench without a figure at ss_cold (x1 curved in its DAC-edge
       deck). XRC should track the diode (a drop set by a replica of the folding source).
     - ``make crossings`` (clamp bench prints ``t5_margin_mv``); carried in ``signoff/pending``
   * - 35
     - serious
     - With integ2 extracted, at ff_hot, the outputs rose to the supply after the power-down release and
       undershot. Under reset each summing node follows an output, so both fell to 63 mV, the NMOS pair
       turned off, D1P and D1N went to VDD and the second stage held X2P and X2N at 60 mV. The
       common-mode loop acts on the tail share only and could not leave that state until about 1.2 us
       after reset fell.
     - A start-up guard: XMUD senses CMS and, below an NMOS threshold, the mirror XMUR, XMUP, XMUN
       sinks about 22 uA from each of D1P and D1N. It recovers from outputs shorted to VSS in 15 to
       35 ns under reset at every corner and carries at most 47 pA in normal operation.
     - ``integ2`` in ``signoff/integ2.toml``, which prints k Ts only with the output common mode within
       0.2 V of vcm before the release; every whole-circuit row with integ2 extracted
   * - 36
     - serious
     - Extracted, C2 came out about 7 % above the drawn units (Magic's metal4 to metal3 overlap under
       the top plates and the coupling of the group tracks), so k Ts at the code that centres tt read
       0.938 and the tuned k Ts row would miss at tt (-6.25 %).
     - The unit is 10.92 um, sized on the extracted k Ts (1.000 at tt, 0.815 at ss_cold). The benches
       that simulate integ2 on the schematic add the extracted capacitance at its summing nodes
       (``integ2_wires``), so they see the drawn C2 within about 2 %.
     - ``integ2_kts`` (``signoff/integ2.toml``); ``tune_kts`` in ``signoff/siclide.toml``
   * - 37
     - moderate
     - The first integrator has the same OTA. Under reset, after the power-down release, its outputs
       sit at VDD until 1.66 us (tt), 1.13 us (ff_hot) and 2.73 us (ss_cold) in its own bench, where
       power-down is released at 0.1 us. In the whole circuit RST1 falls 4.25 us after the release
       at the earliest, so 1.6 us remain at ss_cold.
     - Not built. Traced on the schematic at ss_cold: after the release the tail starts before the
       first-stage loads, whose gate PL is still at 1.50 V at 0.5 us, so D1 falls to 0.19 V and the
       outputs go to VDD; D1 then climbs at about 0.36 V/us until the second stage turns on.
       Common-mode diodes at W/L 16 turned the common-mode share of the tail off but left the climb
       unchanged. A faster start of PL, or a guard that lifts D1 while the outputs sit high, drawn
       into integ1's layout, would mend it.
     - a temporary common-mode measure on a copy of ``benches/integ1.sp`` (not committed); carried
       in ``signoff/pending``
   * - 38
     - serious
     - With integ2 extracted, its differential phase margin in ``stab2`` fell to 45.6 deg at ff_hot,
       below the 50 deg row. The extracted capacitance on D1P and D1N cost 5 deg and that on X2P and
       X2N 4.5 deg.
     - The nulling resistors went from 2.6 k to 5.1 k.
     - ``pm_dm2``, with integ2 extracted on commit b24cbd4 (61.8 deg at ff_hot, 72.0 deg at tt); the
       sign-off run simulates integ2 on the schematic
   * - 39
     - moderate
     - The first comparator layout had about -3 mV of systematic offset: CKSA coupled more to OB than
       to OA, and DB carried more capacitance than DA. The 1 mV decisions failed at ff_hot.
     - The pair is drawn as one diffusion of eight fingers with equal drain areas, and every switching
       track beside DA, DB, OA or OB has an unstrapped copy at the same distance on the other side.
       The nominal extracted offset is -0.09 mV at tt.
     - ``comp_resolve`` in ``signoff/comp.toml`` and in ``signoff/siclide.toml``; ``comp_offset``
   * - 40
     - serious
     - With RST1 at a fixed third edge after RST, X2 at data-valid lay 93 mV above the range that it
       keeps over the following 100 cycles at tt and 0.9 FS (89 mV allowed), so
       ``wake_valid_0p9`` printed no time in the clean-clone ``.ci/run`` of aacf136. The first
       integrator had joined before the first-order loop's first change of bit, and that bit left X1
       at 0.28 V for about 28 cycles. In a discrete-time loop script (not committed) no fixed edge
       from 0 to 8 passed every start over the input, a Ts, k Ts, offset and bit at RST's fall.
     - BS is an input of the sequencer, and RST1 falls at the edge after the first-order loop's first
       change of bit, from the third edge after RST's fall and at the eighth at the latest. X1 and X2
       at data-valid now lie inside their later ranges at every corner (0 mV of excess).
     - ``wake_valid_0p9`` and ``wake_valid`` at every corner; ``seq_tb``'s 0.9 and -0.9 FS releases,
       which check RST1 against the bits read; unit tests in ``tests/test_seq_tb.py`` that plant a
       fixed third edge, a missing eighth-edge bound and a wait that starts at RST's fall
   * - 41
     - moderate
     - The benches that simulate integ2 on the schematic gave X2 three different loads to substrate:
       45 fF in the whole circuit (an estimate of C2's bottom plates and the wiring), 170 fF in the
       block decks of ``benches/fixtures/loop.inc`` and 120 fF in ``benches/model/dac_edge.sp``, which
       also left out integ2's summing-node capacitance. The drawn integ2 holds 141 and 165 fF from
       X2P and X2N to substrate (``signoff run signoff/integ2.toml``, commit 1f339b3), three times the
       whole circuit's estimate, and the comparator's inputs add under 2 fF.
     - The extracted 141 and 165 fF are part of ``spice/integ2_wires.spice``, which the whole circuit
       and every deck of ``signoff/siclide.toml`` that holds integ2 now instantiate, the DAC-edge
       deck too; they add 20 fF of wiring between the blocks, as with the blocks extracted.
       ``benches/integ1.sp`` of ``signoff/integ1.toml`` keeps its own X2 loads.
     - ``dc_0p3`` (error 0, headroom 733.8 mV, 0.903 mW), ``agree`` (2.14 %), ``stab2`` (87.6 deg)
       and ``tune`` (k Ts +1.89 %) at tt by ``signoff sim`` on the change; the whole run in the README
   * - 42
     - minor
     - No document gave the input's resistance (about 150 kohm differential) or the 100 ohm per pin
       behind the DC errors.
     - The datasheet's "Conditions of use" states both.
     - ``currents`` at tt and ff_hot, commit fd98d6b
   * - 43
     - serious
     - The eight zero-input whole-circuit records of ``offset_0fs`` took about 45 % of the CI's CPU
       time, and CI stopped the run of 108dc57 at its limit of 7200 s. An offset bench on the
       block decks' fixture cannot stand in: its servo is limited to 50 mV, and with the references at
       the common mode the DAC's two levels are one. Checked against the whole circuit on the same
       seed, it would compare two dies, since the kit draws mismatch instance by instance in netlist
       order.
     - ``benches/offset.sp`` holds integ1 and the DAC on the true references, supplies the nominal
       +1.0 V and -1.0 V for each level and lets a servo of 100 mV find the rest; the offset is the
       mean of the two. Its check against the zero-input record uses one die, a 4 mV offset planted
       at integ1's pair and read by both.
     - ``offset_0fs``; the fault ``dac_weak_selector``; ``tests/test_offset_bench.py``;
       ``make offset-check``
