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
