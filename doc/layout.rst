Layout
======

The blocks of the signal path are drawn by short Magic scripts, one a block, from the PDK's device
generators and, for logic, the kit's own hd cell layouts. ``make layout`` runs every script listed in
``LAYOUT_CELLS`` headless and writes ``build/layout/CELL.gds``. Procedures that draw a device, a track
or a strap at coordinates that the caller gives are shared in ``layout/devices.tcl``. Where each
device and track goes is written in each block's own script.

Each drawn block has its own configuration of kind analog (``signoff/CELL.toml``) with tt, ss_cold and
ff_hot, one row on the block alone, DRC in KLayout's and Magic's decks, LVS and capacitance
extraction. ``signoff/siclide.toml`` simulates only the first integrator extracted, and the other
three on the schematic, integ2 with the capacitance that its extraction holds at its summing nodes
and outputs (``spice/integ2_wires.spice``), because CI's time is already over its budget and all four
extracted take about 1.6 times as long (below). This is listed in ``signoff/pending``.

All four blocks extracted
-------------------------

``make extracted`` runs the whole sign-off of ``signoff/siclide.toml`` on a copy of the committed
tree, to which ``sweeps/extracted.patch`` gives integ2, the comparator and the DAC their layout keys
and takes out ``integ2_wires`` and the top level's X2 estimate beyond 20 fF of wiring. The planted
half-C2 fault is drawn in the layout script there too (``tests/faults/integ2_half_c2_drawn.patch``,
also the fault of ``signoff/integ2.toml``).

Over the first 15 us of ``dc_0p3`` at tt, run by hand with ``rusage`` alone on the machine, all four
blocks extracted took 283 s of CPU against 180 s with three on the schematic (the decks of commit
82b7ee2 with the three layout keys added, ``integ2_wires`` still in, against the run folder of the
clean-clone run of bbae00f): 5018 equations against 4178, 11858 accepted and 4464 rejected steps
against 10328 and 3609, and 2.9 ms of device load a Newton iteration against 2.1 ms. ``agree`` at tt
took 1749 s of user time extracted. The run of commit b24cbd4, which read 4 to 20 times, shared
eight cores with other runs; what else made its transients slower was not traced.

``make extracted`` on commit 1f339b3 (whose extracted variant is the same circuit as that of
a25199b: the later commit changed only what the patch takes out) shared the machine with the
clean-clone CI run of a25199b and, for part of its length, ran at a lower priority. Four rows then
gave no value within the benches' time limits, so the spec check ended ERROR and the run SIGNOFF
FAIL: ``active_power`` (``dc_0p3`` at tt), ``swing_agreement`` at tt, ``offset_0fs`` (all eight
samples of ``dc_0``) and one sample of ``tune_ats_mismatch``. Those benches were run again with
``signoff sim`` in the same tree, beside the end of that run but at normal priority, and gave the
figures below. Every other row gave a value and met its limit. Four of the six planted faults were
caught. ``integ2_half_c2`` and ``seq_trial_order`` gave no verdict, because tune runs of theirs
timed out; each patch was applied by hand to a copy of the tree and the ``tune`` bench run at the
four corners, where both rows missed their limits: the half-C2 fault put k Ts at +90.6 to +97.3 % at
every corner, and the trials in the wrong order put a Ts as far as +22.7 % at three corners. The
whole run took 619 CPU-minutes of user time in 3 h 7 min, on the shared machine and with the
timed-out runs cut short, so it is not a clean record of its cost.

Figures, all four blocks extracted, against the schematic whole circuit of the clean-clone run of
a25199b (README):

.. list-table::
   :header-rows: 1

   * - row
     - all four extracted (tt, ss_cold, ss_hot, ff_hot)
     - integ1 extracted, the rest schematic
   * - SNDR at -6 dBFS, lowest of four seeds (dB)
     - 77.4, 77.1, 77.3, 77.3
     - 78.5, 77.7, 76.6, 76.1
   * - SNDR at 0.8 FS, lowest of four seeds (dB)
     - 80.9, 80.6, 79.9, 80.4
     - 80.7, 80.2, 80.8, 79.4
   * - k Ts at the chosen code, against 1 (%)
     - -0.05, -0.18, +0.63, +0.40
     - +1.89, +1.21, +0.80, +1.94
   * - a Ts at the chosen code, against 0.377 (%)
     - +0.56, +0.34, +0.75, +0.65
     - +0.56, +0.34, +0.75, +0.65
   * - a Ts, 8 mismatch samples at tt (%)
     - -3.29 to +0.69
     - -3.29 to +0.68
   * - integ2 phase margin, differential (deg)
     - 72.0, 80.2, 78.4, 61.8
     - 87.6, 94.0, 93.2, 77.8
   * - 0.9 FS DC error (% FS)
     - 0.02, 0.02, 0.04, 0.02
     - 0.06, 0.02, 0.10, 0.04
   * - 0.9 FS headroom (mV)
     - 730, 574, 581, 712
     - 707, 567, 558, 648
   * - 0.3 FS DC error, 8 mismatch samples (% FS)
     - 0 to 0.08
     - 0 to 0.10
   * - 0 FS offset, 8 mismatch samples (% FS)
     - 0.02 to 0.10
     - 0 to 0.12
   * - active power at 0.3 FS (mW)
     - 0.906
     - 0.903
   * - data-valid, 0.3 and 0.9 FS (us)
     - 7.50 at every corner
     - 7.50 at every corner
   * - error after data-valid, 0.3 FS / 0.9 FS (% FS)
     - 0.10 / 0.11 at most
     - 0.10 / 0.24 at most
   * - x1 swing, model against transistors (%)
     - 2.4, 4.9, 4.7, 0.2
     - 2.1, 8.9, 3.4, 0.2
   * - comparator resolution of 1 mV (ns)
     - 2.72, 4.65, 3.60, 2.23
     - 0.81, 1.33, 1.07, 0.74
   * - comparator offset, 8 mismatch samples (mV)
     - -7.1 to 2.2
     - -2.5 to 6.5
   * - DAC switch resistance (ohm)
     - 91, 111, 95, 76
     - 91, 110, 95, 77
   * - power-down current at ff_hot (uA)
     - 0.0043 to 0.0087
     - 0.0048 to 0.0086

With its own capacitance extracted, integ2's k Ts sits on its design value, and the model's SNDR at
-6 dBFS on the lowest of four seeds meets the 77 dB goal at every corner (77.1 dB at ss_cold), where
the schematic whole circuit misses it at ss_hot and ff_hot. The DAC edge that the model takes from
``dac_edge`` is 2.39 ns at tt extracted against 1.29 ns, and the integ2 phase margin is the
extracted one (the nulling resistors were sized on it). The run folders are
``build/whole_extracted/build/signoff/siclide`` (the run above wrote ``build/extracted``, the
folder's earlier name).

.. image:: blocks_layout.png

The second integrator, the comparator and the DAC, left to right at one scale. ``make png`` makes
this picture and the first integrator's below (``layout/plot.py`` with the KLayout module).

First integrator
----------------

The first integrator (``integ1``) is drawn by ``layout/integ1.tcl``.
The block is 603 x 346 um (208,815 um2). The tunable C1 array takes most of the width.

.. image:: integ1_layout.png

Floorplan
~~~~~~~~~

The devices sit in five rows, and each row has a channel of metal3 tracks below it, one track a net.
Gates and the top ends of the resistors are strapped up on metal2 to the lower tracks of the
channel above, and every other terminal is strapped down to the upper tracks of the channel below,
so no two straps cross. Tracks of one net in several channels meet on a metal2 spine left of the
rows. The plan is fixed in the script as lists of devices and nets.

From the bottom:

* Row 0 holds the input and DAC resistors, the CMFB resistors, the nulling resistors, the Miller and
  CMFB MIM units, the C1 array and the capacitor group switches. The MIM units are strapped on metal4,
  down to channel 0 or up to channel 1.
* Rows 1 and 2 hold the input pair.
* Row 3 holds the other NMOS devices: tail, CMFB, bias mirrors, second stage, reset switches,
  reset and group logic, and power-down clamps.
* Row 4 holds the PMOS devices: loads, second-stage loads, CMFB mirrors, reset and group logic, and
  clamps.

Every device keeps the generator's own tap ring. A p+ tap ring also surrounds the input pair, row 3
and row 4, each tied to VSS in the channel below. The resistor array shares one generator ring.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
   * - XMIP1 to XMIP4, XMIN1 to XMIN4
     - common centroid, ABBA in row 1 over BAAB in row 2, four 12 um fingers each, a shorted
       single-finger dummy at each end of both rows
   * - XMLP, XMLN; XM2P, XM2N; XML2P, XML2N
     - side by side, same orientation
   * - XRIP, XRIN, XRDN, XRDP (16 segments of 25 k)
     - one array of 18 stripes: IP IN DN DP IP IN DN DP, then mirrored, so P and N alternate and
       every chain has its centroid at the middle; the end stripes are dummies tied to VSS
   * - C1, 30 units a side (fixed part and groups 0 to 3)
     - twelve columns of five units, P N N P P N N P P N N P, point-symmetric about the middle of
       the array, so that groups 1 to 3 have their centroid there on both sides. Group 0 and the
       fixed part each miss that by one unit, and group 0 sits beside the middle on both sides. A
       column of shorted dummies, tied to VSS, closes each end.
   * - XMB0PN to XMB3NP (group switches)
     - one row beside the array, NMOS then PMOS, the P side mirrored onto the N side
   * - XCCP1, XCCP2, XCCN1, XCCN2
     - one column a side, side by side

The generator's ``dummy`` option draws nothing for res_high_po, so the dummy segments are ordinary
stripes with both ends on VSS. LVS drops them, as it drops the shorted transistor dummies.

MIM units
~~~~~~~~~

The generator draws units of at most 30 x 30 um, so the schematic describes each capacitor as the
units that are drawn. C1 is built from one 16.95 um unit (0.586 pF at tt, 0.0467 of the earlier
12.54 pF), so C1(code) = C1 (0.70 + 0.0467 code): 15 fixed units and groups of 1, 2, 4 and 8 a side.
The summing nodes see top plates only. Each group's bottom plate has its own node (BP0 to BP3, BN0 to
BN3), and a transmission gate joins it to the output while its TUNE bit or RSTE is high.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - side (um)
     - top plate
     - bottom plate
   * - C1 fixed part, P side
     - 15
     - 16.95
     - SP
     - X1N
   * - C1 fixed part, N side
     - 15
     - 16.95
     - SN
     - X1P
   * - C1 group k (k = 0 to 3), P side
     - 2^k
     - 16.95
     - SP
     - BPk
   * - C1 group k (k = 0 to 3), N side
     - 2^k
     - 16.95
     - SN
     - BNk
   * - Miller, each side
     - 2
     - 22.29
     - D1P, D1N
     - ZP, ZN
   * - CMFB bypass XCSP, XCSN
     - 1
     - 7
     - X1P, X1N
     - CMS
   * - XCR
     - 1
     - 15
     - CMR
     - VSS

Each column of C1 carries one top plate and at most two runs of units. The lower run is strapped down
to channel 0 and the upper run up to channel 1, so two groups can share a column without crossing
straps. The group switches take their gates from channel 1 and their other terminals from channel 0.

Note that Magic's extraction with the PDK's rules adds metal4 to metal3 overlap capacitance under
every MIM top plate, although the top plate shields the two metals. It comes to 402 fF between SP and
X1N for the 15 fixed units (and between SN and X1P), 212 fF across group 3, and 89 fF across each
Miller capacitor. The extracted netlist, which every bench simulates, keeps it.

Labels
~~~~~~

Every port and the inner nets that the benches probe are labelled on their metal3 track in the top
cell. ``signoff extract`` keeps the inner names in ``build/extracted/integ1.spice``.

.. list-table::
   :header-rows: 1

   * - kind
     - nets
   * - ports
     - VINP VINN DACP DACN X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB VDD VSS
   * - probes
     - SP SN D1P D1N TAIL CMS CMO CMT

Results
~~~~~~~

``signoff run signoff/integ1.toml`` on 2026-12-24 gave SIGNOFF PASS: DRC clean in KLayout's and
Magic's decks, LVS matched, capacitance extracted, the integ1 row met at every corner, and the planted
fault (the drain of XMIP4 on D1N) caught by LVS.

The integ1 row measures a Ts from the slope of x1 over the first microsecond after reset, with a
0.2 FS DC input and the second integrator and the clamp as the load (``benches/integ1.sp``). Both
integrators run at code 6, the code that centres tt. The bounds 0.30 to 0.53 are the planned
untuned spread over the corners.

.. list-table::
   :header-rows: 1

   * - corner
     - a Ts, extracted, code 6
   * - tt
     - 0.380
   * - ss_cold
     - 0.309
   * - ff_hot
     - 0.483

At tt, ``signoff sim signoff/integ1.toml integ1 --corner tt --at code=0,6,15`` gave 0.532, 0.380 and
0.270. The extracted C1 at codes 0 and 15 is 0.715 and 1.406 of its value at code 6, against 0.714
and 1.429 in the law.

The ``stab1`` bench runs at the code that each corner's search chooses. With the extracted first
integrator it gave a differential phase margin of 71.6 deg at 24.5 MHz and a common-mode one of
90.0 deg at tt (code 6), and 57.6 deg at ff_hot (code 13), the lowest of the four corners
(``signoff sim signoff/siclide.toml stab1 --corner tt,ss_cold,ss_hot,ff_hot`` on commit 756df1e).
Run by hand at fixed codes, the lowest over the four corners and codes 0, 6 and 15 was 56.4 deg, at
ff_hot and code 15.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Total capacitance of the main nets in the extracted netlist (2026-12-24), to every other net and to
VSS alone, MIM devices excluded.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to VSS (fF)
   * - X1P
     - 840
     - 164
   * - X1N
     - 863
     - 204
   * - SP
     - 1168
     - 105
   * - SN
     - 1124
     - 119
   * - D1P
     - 244
     - 36
   * - D1N
     - 254
     - 40
   * - ZP
     - 116
     - 20
   * - ZN
     - 120
     - 22
   * - BP3
     - 478
     - 99
   * - BN3
     - 512
     - 73
   * - TAIL
     - 130
     - 56
   * - CMS
     - 88
     - 29
   * - CMR
     - 98
     - 42

The totals of X1P, X1N, SP, SN and the group nodes are mostly the MIM overlap term. Between the two
sides, X1P to X1N is 91 fF and SP to SN 98 fF. An open group still couples its bottom plate to the
output across from it (43 fF from BP3 to X1N), which adds under a tenth of a unit to C1.

Second integrator
-----------------

The second integrator (``integ2``) is drawn by ``layout/integ2.tcl`` in the same way as the first:
a row of resistors, MIM units and group switches, then channels and rows of transistors. It is about
532 x 449 um (238,650 um2). The 211 um stripes of the 100 k segments set the height of row 0.

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
   * - XMIP1, XMIP2, XMIN1, XMIN2
     - common centroid, ABBA in row 1, one 16 um finger each, a shorted dummy at each end
   * - XRIP, XRIN, XRDN, XRDP (20 segments of 100 k)
     - one array of 22 stripes, IP IN DN DP IP IN DN DP DN IN, then DP IP DP DN IN IP DP IP IN DN.
       P and N alternate and both sides have their centroid at the middle, and IP and IN, and DN and
       DP, have equal centroids a tenth of a stripe either side of it. The end stripes are dummies
       tied to VSS.
   * - XRXP, XRXN (10 segments of 50 k)
     - a second array of 12 stripes beside the first, P N N P P N N P P N, dummies at the ends
   * - C2, 30 units of 10.92 um a side
     - as C1, twelve columns of five, P N N P P N N P P N N P, point-symmetric, a dummy column at
       each end
   * - rows 2 and 3
     - the other NMOS devices, then the PMOS devices, each row in a p+ tap ring

ICLP and ICLN are ports, labelled on their tracks with the other ports, because the clamp drives
them from outside the block. SU, the start-up guard's node, is labelled as a probe.

The extraction adds about 7 % to C2 in k Ts. Magic adds 183 fF of metal4 to metal3 overlap under the
15 fixed units a side and 77 to 81 fF under groups 1 and 2 (as for C1), the summing nodes carry 150
and 124 fF to VSS and 76 fF between them, and the tracks of the group nodes couple each open group to
the closed ones. The unit is therefore 10.92 um, which puts the extracted k Ts on its design value at
tt. The benches that simulate integ2 on the schematic (the whole circuit and the block decks of
``signoff/siclide.toml``) add those summing-node capacitances, and the outputs' 141 and 165 fF to
VSS (commit a25199b), as ``integ2_wires``
(``spice/integ2_wires.spice``, values read from ``build/signoff/integ2/netlists/integ2.spice`` after
``signoff run signoff/integ2.toml`` on the commit that set the unit). That cell holds the groups'
share at code 6 only, and not the wiring inside the OTA, so the schematic with it reads k Ts about
1.9 % above the extracted block at tt (tune bench, below).

Extracted, the second integrator's differential phase margin in ``stab2`` fell from 60.6 to 45.6 deg
at ff_hot, below the 50 deg row. Removing the extracted capacitance on D1P and D1N in a copy of the
netlist gave back 5 deg, and that on X2P and X2N 4.5 deg. The nulling resistors went from 2.6 k to
5.1 k (l = 20), which puts the zero under the second pole with these loads. ``signoff sim
signoff/siclide.toml stab2 --corner tt,ss_cold,ss_hot,ff_hot`` on commit b24cbd4 then gave 72.0,
80.2, 78.4 and 61.8 deg (common mode 84.7, 90.5, 90.8 and 76.7 deg). That run had integ2, the
comparator and the DAC extracted and the block decks' X2 load cut to the 20 fF of wiring. The
whole circuit now simulates integ2 on the schematic, which keeps the 5.1 k resistors.

Start-up guard
~~~~~~~~~~~~~~

The first extracted run found a false state at ff_hot. After the power-down release the outputs rise
to the supply and then undershoot. Under reset each summing node is joined to an output, so both fell
to about 63 mV, the NMOS pair turned off, the loads pulled D1P and D1N to VDD and the second stage
held X2P and X2N at 60 mV. The common-mode loop acts on the tail share only and cannot help with the
pair off. The state held until about 1.2 us after reset fell.

XMUD senses CMS. While CMS is above an NMOS threshold it takes the 1 uA of XMUS and holds SU near
VSS. Below it, SU rises and the mirror XMUR, XMUP, XMUN sinks about 22 uA from each of D1P and D1N,
twice the load current, so the second stage lets go and the outputs rise. The mirror releases
smoothly; switched pull-downs on SU (an earlier version) slammed the second stage off and set up a
common-mode oscillation at ss_cold and ff_hot. During the ramp SU stays at 12 to 21 mV and each
pull-down carries at most 47 pA (ff_hot).

With the outputs shorted to VSS for 200 ns under reset, the block now recovers in 15 to 35 ns, and
in 55 to 110 ns out of reset, at every corner; before the guard the state held through reset at
every corner. These runs were made on a copy of the bench with 50 ohm switches added, not committed.

Results
~~~~~~~

The row measures k Ts from the slope of x2 after reset, with 0.1 V differential held on X1 and the
comparator and the clamp as the load (``benches/integ2.sp``, code 6). The bench prints k Ts only when
the output common mode lies within 0.2 V of vcm just before the release and the two halves of the
ramp agree within 5 %. ``signoff run signoff/integ2.toml`` gives DRC clean in both decks and LVS
matched. With the 11.29 um unit and before the guard (commit c2fe591) the extracted k Ts read 0.938,
0.765 and none at tt, ss_cold and ff_hot (the low state), and the schematic 1.003, 0.812 and 1.280.
With the 10.92 um unit and the guard (commit 0ad96eb) the extracted figures were:

.. list-table::
   :header-rows: 1

   * - corner
     - k Ts, extracted
     - k Ts, schematic
     - output common mode before release, extracted (mV)
   * - tt
     - 1.000
     - 1.070
     - -21.7
   * - ss_cold
     - 0.815
     - 0.866
     - -13.2
   * - ff_hot
     - 1.266
     - 1.367
     - -30.8

The schematic figures come from ``signoff sim signoff/integ2.toml integ2 --corner tt,ss_cold,ff_hot
--schematic`` on the same commit. The tune bench's AC deck agreed at tt: 0.9995 with that layout.

With the 11.29 um unit, the guard and the 5.1 k nulling resistors, the clean-clone ``.ci/run`` of
commit aacf136 gave 0.938, 0.765 and 1.187 at tt, ss_cold and ff_hot, and ss_cold missed the 0.80
bound. With the 10.92 um unit and the 5.1 k resistors, ``signoff run signoff/integ2.toml`` gives
0.815 at ss_cold and 1.266 at ff_hot, and the row is met. The tune bench on the schematic with
``integ2_wires`` reads k Ts 1.019 at tt at its chosen code 6, 1.2 % above 1 at ss_cold (code 2),
0.8 % at ss_hot (code 1) and 1.9 % at ff_hot (code 12) (``signoff sim signoff/siclide.toml tune
--corner CORNER --samples 0``, schematic integ2, extracted integ1).

Total capacitance of the main nets in ``build/extracted/integ2.spice`` (``signoff extract
signoff/integ2.toml`` on commit ecf8fcf, before the nulling resistors were lengthened), to every other
net and to VSS alone, MIM devices excluded. As in the first integrator, the totals of X2P, X2N, ICLP
and ICLN are mostly the MIM overlap term.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to VSS (fF)
   * - X2P, X2N
     - 542, 561
     - 142, 166
   * - ICLP, ICLN
     - 655, 646
     - 150, 124
   * - D1P, D1N
     - 189, 196
     - 50, 43
   * - ZP, ZN
     - 51, 55
     - 4, 4
   * - TAIL
     - 46
     - 23
   * - CMS
     - 110
     - 38

Comparator
----------

The comparator (``comp``) is drawn by ``layout/comp.tcl``. It is 70.4 x 134.6 um (9,481 um2), in five
rows with a channel of metal3 tracks below each.

* Row 0 holds the summing divider, 56 stripes of 0.69 um poly at a 1.17 um pitch on one centre line.
  Each 444 k leg is two 13-stripe snakes in series, placed XR2 XR4 XR1 XR3 XR4 XR2, so both 444 k legs
  have their centroid at the middle and the two 18 k stripes sit 0.6 um either side of it. A stripe
  tied to VSS closes each end, and a p+ ring surrounds the array.
* Row 1 holds the input pair as one diffusion of eight 1 um fingers on a shared tail, XM1 XM1 XM2 XM2
  XM2 XM2 XM1 XM1, with a dummy transistor at each end. A four-finger ABBA would have left DB with
  twice the drain area of DA.
* Rows 2 and 3 hold the latch, XM3, XM0, XM4 and XM9 XM7 XM5 XM6 XM8 XM10, mirrored about the
  divider's middle.
* Row 4 holds the schematic's own hd cells, placed from the kit's layouts, with X5 and X8 flipped so
  that the buffers and the SR latch are mirrored about the middle.

DA and DB, and OA and OB, run on adjacent tracks between quiet tracks. Where a switching net (CKSA,
TAIL) runs beside one of them, an unstrapped copy of its track runs at the same distance on the other
side, and the spines of both sides have equal lengths. The first drawing put about -3 mV of
systematic offset into the comparator, mostly from CKSA coupling more to OB than to OA and from DB
carrying more capacitance than DA, and missed the 1 mV decisions at ff_hot. The nominal offset of the
extracted comparator is now -0.09 mV at tt and -0.12 mV at ff_hot. The 1 mV bench notices about
0.1 fF of imbalance on these nodes, so any edit of the latch wiring needs it run again.

Q, GP and GN are labelled as probes besides the ports.

``signoff run signoff/comp.toml`` on commit 4c0cdde gave SIGNOFF PASS: DRC clean in both decks, LVS
matched, and the planted fault caught by LVS. The fault (``tests/faults/comp_pair_crossed.patch``)
straps the last finger of the pair to GN, so XM1 has three fingers and XM2 five. The row is the time
from CLK rising to a resolved latch with 1 mV differential input, with the DAC as the load
(``benches/comp.sp``). Both decision edges are given.

.. list-table::
   :header-rows: 1

   * - corner
     - resolve time, extracted (ns)
     - schematic (ns)
   * - tt
     - 2.59, 2.72
     - 0.78, 0.81
   * - ss_cold
     - 4.44, 4.65
     - 1.27, 1.33
   * - ff_hot
     - 2.12, 2.24
     - 0.71, 0.74

The extracted latch is about three times slower, and its supply current at tt is 2.13 uA against
0.99 uA. The direct term c from ``benches/model/comp_c.sp`` reads 0.4492, 0.4494 and 0.4491 at tt,
ss_cold and ff_hot, against 0.4500, 0.4502 and 0.4500 on the schematic, because splitting each 444 k
leg in two adds contact resistance and 0.3 um of length. These were run on a configuration that
includes ``signoff/comp.toml``, not committed.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to VSS (fF)
   * - GP, GN
     - 8.6, 8.4
     - 4.2, 4.6
   * - DA, DB
     - 18.2, 18.2
     - 9.8, 9.6
   * - OA, OB
     - 28.1, 28.3
     - 12.1, 11.3
   * - TAIL
     - 29.0
     - 22.7
   * - CKSA
     - 44.8
     - 32.9

The table is read from ``build/extracted/comp.spice``. The extracted netlist has 84 MOSFETs against
79 in the schematic: two dummies, the pair drawn as eight fingers, and XM0 as two. The schematic keeps
``nf=2`` for XM0, XM1 and XM2 with the same total widths, and LVS matches after parallel fingers are
merged.

DAC
---

The DAC (``dac``) is drawn by ``layout/dac.tcl``. It is 72.9 x 59.1 um (4,311 um2).

The three reference selectors sit side by side in one NMOS row and one PMOS row, each placed outward
from its own centre, with the DkP switches on its left and the DkN switches on its right. Above them a
row of the schematic's own hd cells holds the break-before-make gates and the two driver chains,
mirrored about a middle tap with their outputs at the centre. Metal3 channels run between the rows.

* Each selector brings VREFP and VREFN down to the port tracks on its own metal4 drop. The outer
  selectors' drops join the tracks away from the middle and the ports are labelled where the middle
  selector's drop lands, so no stretch of reference wiring carries two selectors' current.
* The four gate lines split once above the middle selector. The outer branches run one selector pitch
  sideways and the middle branch the same length as a hairpin, so the three selectors see equal
  metal3 and metal4 lengths (the middle one has four more via3).
* Every transistor keeps the generator's tap ring. Their metal1 is joined into one VDD rail along the
  PMOS row and one VSS rail along the NMOS row.

Only the 13 ports are labelled, because no bench probes inside the DAC.

``signoff run signoff/dac.toml`` on commit c79c7a7 gave SIGNOFF PASS (DRC clean in both decks, LVS matched at 65
devices after parallel fingers are merged). Its row is the worst switch resistance passing either
reference, with the integrators' input resistors and the comparator's divider as the load
(``benches/dac.sp``).

.. list-table::
   :header-rows: 1

   * - corner
     - switch resistance, extracted (ohm)
     - schematic (ohm)
   * - tt
     - 90.8
     - 90.8
   * - ss_cold
     - 110.6
     - 110.1
   * - ff_hot
     - 76.4
     - 76.5

The capacitance extraction does not include wire resistance, so the separate reference wiring does not
show in these figures. In the same bench the worst settling time of a selector output (no row) grows from 1.48 to
2.10 ns at tt and from 2.35 to 3.45 ns at ss_cold, mostly from the 48 to 54 fF that each gate line
gains.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to VSS (fF)
   * - VREFP
     - 140
     - 15
   * - VREFN
     - 86
     - 15
   * - D1P to D3N, each
     - 25 to 26
     - 2.5 to 2.8
   * - G1P, G0P
     - 51, 54
     - 8.5, 8.0
   * - G1N, G0N
     - 49, 48
     - 15, 17

The table is read from ``build/extracted/dac.spice`` (``signoff extract signoff/dac.toml``).

The extracted netlist has 198 MOSFETs, one a finger, against 108 instances in the schematic (24
switches of 114 fingers, and 84 transistors in the kit cells).

The DAC's edge delay td, which the model takes from ``benches/model/dac_edge.sp``, grows from 1.295 ns
on the schematic to 1.762 ns with the DAC alone extracted, and to 1.772 ns with the DAC and the first
integrator extracted (tt, code 6, run on configurations that include ``signoff/dac.toml``, not
committed). The gate lines' 48 to 54 fF and the kit cells' junction areas, which the kit's cell
netlists leave at zero, share the increase.
