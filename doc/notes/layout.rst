Core layout
===========

The core is one cell, core, that holds the detector, amplifier1, amplifier2 and
the comparator in a row in signal order. Each block is drawn by its own
klayout.db script in layout/, which places the kit's PCells one at a time and
draws every wire itself, and layout/core.py reads the four block layouts and
wires them together. `make layout` writes build/gds/core.gds and runs the
project's rule script on it. The match, the bias tree and the injector stay on
their schematics, and the spiral stays a model.

.. image:: ../core_layout.png
   :width: 600

The image is drawn by `make layout-plot` (layout/plot.py) from the built GDS.

Floorplan
---------

==============  ===================  ==========================================
Block           Size                 Matching
==============  ===================  ==========================================
detector        41.60 x 91.37 um     signal and replica devices interdigitated
                                     ABBAABBA in 5 um fingers, a dummy finger at
                                     each end, p+ guard ring
amplifier1      64.00 x 138.43 um    6 x 7 MIM array, Cin and Cf units in common
                                     centroid inside a ring of dummy units, the
                                     two OTAs mirrored about the cell's centre
amplifier2      64.00 x 138.43 um    as amplifier1, with 3.5 um units
comparator      45.06 x 86.57 um     input pair as two and two units in a
                                     common-centroid row (DABBAD)
core            229.66 x 144.43 um   blocks on a 6 um row, gaps of 6, 3 and 6 um
==============  ===================  ==========================================

The sizes are those that `make layout` printed at commit 6765b7f on
2026-12-25.

The ports sit on Metal2 at the bottom edge of the core, except outp, which
leaves on Metal4 beside the detector. vss and vdd run on Metal3 rails along the
bottom and the top of each block.

Comparator
----------

The comparator stands in three rows inside a substrate ring, with its
resistors beside and above it. The NMOS row along the bottom holds xm9, xmb,
xms, xmf, xmt, xmx and xm10, with their gates and drains on five Metal2 tracks
(vbn, d, r, sb and dc) above the row. At w=10u the tail xmt sets the height of
this row. A tie strip separates it from the input pair, four 3 um units between
two dummies (DABBAD), whose sa, sb, db and da tracks run across the pair. The
PMOS row sits in its own well inside a ring of well ties, with xm8, xmpd and
xmpm on the left and the loads xm3 to xm6 and xm7 in the columns of the pair.
The two source resistors lie above the well, and the offset resistor xrr runs
up the right-hand edge. Every device is one finger at the width and length of
cells/comparator.spice.

xrr sets the height of the cell, which is lower than the amplifiers, so
layout/core.py carries the comparator's vdd rail up to the core's rail on two
Metal3 straps.

On the extracted core the receive bench at ss_cold reads first_edge_ns 134.82
and pwd_pct 11.707, against 107.1 ns and 8.85% on the schematic (Crossings note,
Attempts at the trip finding). chip_errors is 0, step_over_noise 54.72 and
power_uw 23.51. Of the comparator's own wiring, that on da and db (10.9 and
12.8 fF, 3.9 fF of it between the two) costs the most, because it adds to the
charge that the off side must lose before the loop regenerates. The runs below
leave the wiring capacitances of the named nets out of the extracted netlist.

==============================  =============  =======
Wiring left out                 first_edge_ns  pwd_pct
==============================  =============  =======
none                            134.82         11.707
every internal comparator net   125.44         11.056
da and db                       126.44         10.907
dc                              133.91         11.586
==============================  =============  =======

The other 18 ns of first_edge_ns and 2.2 points of pwd_pct between the
schematic and the extraction come from the rest of the extracted core, which
these runs do not split further. Every run was
`signoff sim ... receive --corner ss_cold` at commit 6765b7f on 2026-12-25, the
first on signoff/trewur.toml at 21:05 UTC. The others ran on scratch
configurations under build/ that differ from signoff/trewur.toml only in naming
a copy of build/pex/core.spice without those capacitances, at 21:18 (every
internal net) and at 21:28 (da and db, and dc, two at a time).

Checks
------

signoff judges the core clean in the kit's KLayout DRC deck and matched to
cells/core.spice in LVS (136 devices, 11 ports), in
`signoff run signoff/core.toml --only drc,lvs,pex` at commit 6765b7f on
2026-12-25. The project's own rule script, layout/rules.py, measures two rules
that the deck does not report on this cell: LU.b (every part of an N+ area
outside a well within 20 um of a substrate tie) and the wide-line spacing rules
on Metal1 to Metal5 and TopMetal2. Both give no violation on the built core,
and tests/test_rules.py draws its own shapes just inside and just outside each
rule.

Extracted netlist
-----------------

Magic's extraction (`signoff extract layout/magic.toml core`) writes every
finger of a multi-finger transistor as a device of its own, and keeps the four
shorted dummy transistors and the 44 dummy MIM units. scripts/reduce_extraction.py
merges the fingers back into one device with ng set to their count and their
widths, junction areas and perimeters summed, and drops the devices whose
terminals all sit on one net. Every wiring capacitance is kept, 524 of them
and 1277 fF in all from `make pex` at commit 6765b7f on 2026-12-25. `make pex`
writes the result to build/pex/core.spice, and both signoff configurations name
it as the core's extracted netlist, so every bench runs on it.

The merge matters for two reasons. The kit's model counts gate capacitance
differently for eight single-finger devices than for one eight-finger device:
in a scratch AC run at 2.45 GHz eight w=5u devices drew 6.4% more gate current
than one w=40u ng=8 device at the same bias, while their DC currents agreed to
1e-9. At the detector gate that extra capacitance detunes the match. In a
0.3 us scratch RF step at tt the step at the comparator read 142.4 mV on
Magic's netlist, 153.2 mV on the merged one and 161.3 mV on the schematic, the
last difference being the 14.6 fF of wiring at rfg. The merged netlist also has
87 transistors against 151, which cut that scratch run from 41 s to 29 s of CPU
time, since device evaluation takes about 90% of it.

Design failures met
-------------------

Floating dummy plates
   The dummy MIM units of the amplifier arrays had their plates joined to each
   other and to nothing else. On the extracted core each was a node with no DC
   path, the operating point failed to converge, and ngspice fell back to a
   transient operating point, which leaves the start-up timer discharged and the
   amplifiers held. The loop bench then found no unity-gain crossing. The dummy
   ring is now tied to vss on TopMetal1, and every run adds a 1e15 ohm shunt at
   each node, which the operating point at tt also needed after the fix.

Kick at the release of the hold
   On the extracted core op2 and on2 jumped 164 mV apart when the start-up hold
   released, enough to raise dout, because the gate tracks and
   busses of the outp OTA ran beside hold and those of the outn OTA beside holdb,
   which swing the other way. The tracks and busses were reordered so that each
   gate has the same kind of neighbour on both sides and none beside hold or
   holdb. The kick fell to 6 mV at op2 (scratch startup runs at tt, extracted),
   and the early-start run then decoded all 127 bits.

Operating point of the extracted receiver
   In the first 30-sample trip run on the extracted core, the operating point
   of 6 of the 30 samples at tt failed to converge by gmin and source stepping
   in one of their analyses. ngspice then takes the state after a 10 us
   transient with the supplies on, in which the start-up timer has not yet
   charged, so the amplifiers were held: samples 1, 11 and 28 read a half step
   of under 0.03 mV, and samples 2, 5 and 11 a noise of about 110 uV against
   about 3 mV. Both
   signoff configurations now set the transient to 1.5 ms, long enough for the
   hold to release and the chain to settle, and samples 1 and 2 then read
   0.888 and 0.895 of half the step with a noise of 2.98 and 2.93 mV (runs of
   `signoff sim signoff/trewur.toml trip --corner tt --samples 2`, 2026-12-25).
