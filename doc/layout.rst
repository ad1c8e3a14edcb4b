First integrator layout
=======================

The first integrator (``integ1``) is drawn by one Magic script, ``layout/integ1.tcl``, from the
PDK's device generators. ``make layout`` runs it headless and writes ``build/layout/integ1.gds``.
The block is 322 x 293 um (94,595 um2).

.. image:: integ1_layout.png

The picture is made by ``make png`` (``layout/plot.py`` with the KLayout module).

Floorplan
---------

The devices sit in five rows, and each row has a channel of metal3 tracks below it, one track a net.
Gates and the top ends of the resistors are strapped up on metal2 to the lower tracks of the
channel above, and every other terminal is strapped down to the upper tracks of the channel below,
so no two straps cross. Tracks of one net in several channels meet on a metal2 spine left of the
rows. The plan is fixed in the script as lists of devices and nets.

From the bottom:

* Row 0 holds the input and DAC resistors, the CMFB resistors, the nulling resistors and every
  MIM unit. The MIM units are strapped down on metal4.
* Rows 1 and 2 hold the input pair.
* Row 3 holds the other NMOS devices: tail, CMFB, bias mirrors, second stage, reset switches,
  reset logic and power-down clamps.
* Row 4 holds the PMOS devices: loads, second-stage loads, CMFB mirrors, reset logic and clamps.

Every device keeps the generator's own tap ring. A p+ tap ring also surrounds the input pair, row 3
and row 4, each tied to VSS in the channel below. The resistor array shares one generator ring.

Matching
--------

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
   * - XC1P1 to XC1P8, XC1N1 to XC1N8
     - four columns of four units, P N N P
   * - XCCP1, XCCP2, XCCN1, XCCN2
     - one column a side, side by side

The generator's ``dummy`` option draws nothing for res_high_po, so the dummy segments are ordinary
stripes with both ends on VSS. LVS drops them, as it drops the shorted transistor dummies.

MIM units
---------

The generator draws units of at most 30 x 30 um, so the schematic describes each capacitor as the
units that are drawn. The unit sides keep area and edge capacitance equal to the single plates that
they replace (2.0 fF/um2 and 0.19 fF/um at tt).

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - side (um)
     - top plate
     - bottom plate
   * - C1, P side
     - 8
     - 27.83
     - SP
     - X1N
   * - C1, N side
     - 8
     - 27.83
     - SN
     - X1P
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

The Miller capacitors now have their bottom plate on ZP and ZN, the side driven from the output,
to keep the bottom-plate capacitance off D1P and D1N.

Note that Magic's extraction with the PDK's rules adds metal4 to metal3 overlap capacitance under
every MIM top plate, although the top plate shields the two metals. It comes to about 550 fF between
SP and X1N (and between SN and X1P), 4.4% of C1, and 89 fF across each Miller capacitor. The
extracted netlist, which every bench simulates, keeps it.

Labels
------

Every port and the inner nets that the benches probe are labelled on their metal3 track in the top
cell. ``signoff extract`` keeps the inner names in ``build/extracted/integ1.spice``.

.. list-table::
   :header-rows: 1

   * - kind
     - nets
   * - ports
     - VINP VINN DACP DACN X1P X1N RST PD IB VDD VSS
   * - probes
     - SP SN D1P D1N TAIL CMS CMO CMT

Results
-------

``signoff run signoff/integ1.toml`` on 2026-12-23 gave SIGNOFF PASS: DRC clean in KLayout's and
Magic's decks, LVS matched, capacitance extracted, the integ1 row met at every corner, and the planted
fault (the drain of XMIP4 on D1N) caught by LVS.

The integ1 row measures a Ts from the slope of x1 over the first microsecond after reset, with a
0.2 FS DC input and the second integrator and the clamp as the load (``benches/integ1.sp``). The
bounds 0.30 to 0.53 are the planned spread over the corners.

.. list-table::
   :header-rows: 1

   * - corner
     - a Ts, extracted
     - a Ts, schematic
   * - tt
     - 0.378
     - 0.394
   * - ss_cold
     - 0.308
     - 0.320
   * - ff_hot
     - 0.479
     - 0.503

The extracted values come from that run and the schematic ones from
``signoff sim signoff/integ1.toml integ1 --corner NAME --schematic`` on the same day. The extracted
a Ts is 4 to 5% lower, mostly from the MIM overlap capacitance above. At ss_cold it is 2.6% above
the lower bound.

``signoff sim signoff/siclide.toml stab1 --corner tt`` with the extracted first integrator (and its
estimated wire loads still in the deck) gave a differential phase margin of 77.2 deg at 33.9 MHz and a
common-mode one of 90.5 deg, against 93.4 deg at 42.0 MHz and 103.0 deg on the schematic.

Extracted capacitance
---------------------

Total capacitance of the main nets in ``build/extracted/integ1.spice`` (``signoff extract``,
2026-12-23), to every other net and to VSS alone, MIM devices excluded.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to VSS (fF)
   * - X1P
     - 810
     - 147
   * - X1N
     - 822
     - 183
   * - SP
     - 755
     - 80
   * - SN
     - 740
     - 58
   * - D1P
     - 245
     - 36
   * - D1N
     - 255
     - 39
   * - ZP
     - 133
     - 22
   * - ZN
     - 142
     - 23
   * - TAIL
     - 126
     - 55
   * - CMS
     - 99
     - 31
   * - CMR
     - 101
     - 52

The totals of X1P, X1N, SP and SN are mostly the MIM overlap term. Between the two sides, X1P to
X1N is 50 fF and SP to SN 56 fF, from the neighbouring C1 columns.
