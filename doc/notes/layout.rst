Layout
======

Four cells are drawn: the core (detector, amplifier1, amplifier2 and the
comparator), the match without its spiral, the bias tree and the injector. Each
is drawn by its own klayout.db script in layout/, which places the kit's PCells
one at a time and draws every wire itself, with no router. The spiral stays a
model, since extraction gives no inductance, and is instanced at the receiver
level between rfg and vbg. `make layout` writes build/gds/core.gds,
match.gds, bias.gds and injector.gds and runs the project's rule script on each,
and `make pex` extracts them with Magic, merges the fingers back and prints the
pair table of the core.

.. image:: ../layout.png
   :width: 700

The picture shows, from the left, the core, the match, the bias tree and the
injector at one scale. It and the picture of the core below are drawn by
`make layout-plot` (layout/plot.py) from the built GDS.

=========  ===================  ===========  ====================================
Cell       Size                 Area (um2)   Content
=========  ===================  ===========  ====================================
core       232.47 x 139.88 um   32,518       detector, amplifier1, amplifier2,
                                             comparator, 4.5 pF of decoupling
match      144.80 x 124.20 um   17,984       Cs, the trim, 21.6 pF of bypass
bias       205.10 x 49.30 um    10,111       mirror tree, start-up hold, ready
injector   22.00 x 18.30 um     403          source, steering pair, drive
=========  ===================  ===========  ====================================

Sizes are those that `make layout` printed and areas those of
`signoff run signoff/NAME.toml --only drc,lvs,pex` at commit 23e7f4c on
2026-12-26.

Core
----

.. image:: ../core_layout.png
   :width: 600

The blocks stand in a row in signal order on a 6 um channel that carries the
bias lines to the bottom edge.

==============  ===================  ==========================================
Block           Size                 Matching
==============  ===================  ==========================================
detector        41.60 x 91.37 um     signal and replica devices interdigitated
                                     ABBAABBA in 5 um fingers, a dummy finger at
                                     each end, p+ guard ring
amplifier1      64.00 x 133.88 um    6 x 7 MIM array, Cin and Cf units in common
                                     centroid inside a ring of dummy units, the
                                     two OTAs and their busses mirrored about
                                     the cell's centre
amplifier2      64.00 x 133.88 um    as amplifier1, with 3.5 um units
comparator      47.87 x 86.57 um     input pair as two and two units in a
                                     common-centroid row (DABBAD), loads and
                                     output devices mirrored over the pair
==============  ===================  ==========================================

Amplifier busses
~~~~~~~~~~~~~~~~

Each stage's vertical Metal2 busses stand at fixed places that are exact
mirrors about the cell's centre line (x = 32 um), and each bus and its partner
span the same heights. layout/amplifier.py raises an error that names the bus
when a partner is not at twice the centre less its own place, or when a drop
from a device would cross a bus, so the drops move and the busses never do
(tests/test_amplifier_busses.py). From the outer edge inwards, read from the
built GDS:

==========  ==============================================  ===============
Cell        Left half (x in um), mirrored on the right      Centre
==========  ==============================================  ===============
amplifier1  vrp 5.5, outp 6.3, vcas 7.1, inp 7.9,           hold 31.6,
            gp_p 8.7, gn_p 9.5                              holdb 32.4
amplifier2  vrp 10.0, outp 10.8, vcas 11.6, inn 12.4,       hold 31.6,
            gp_p 13.2, gn_p 14.0                            holdb 32.4
==========  ==============================================  ===============

Every output bus stands between vcas and vrp, both static, and hold and holdb
run as a pair on the centre line, under the gap between the middle columns of
the array, away from every output. The hold switches are exact mirrors about
the centre (xksn at 12.82 and 50.14 um in amplifier1, xksp at 9.415 and
53.405 um). The n-side gate-resistor stacks are wired from their right end, so
that their drops mirror those of the p side while the four stacks keep one
orientation. Where one pin wire must cross the cell, its partner's wire is
drawn to the same length.

Capacitor arrays
~~~~~~~~~~~~~~~~

The active places of each 6 x 7 array (four columns and five rows inside the
dummy ring) hold the four Cin units of each gate group and one Cf a group. The
groups are a (NMOS gate of the outp OTA), b (its PMOS gate), c and d (the outn
OTA's), in rows 1 to 5 of the array as "bacd", "abdc", "cabd", "cdba" and
"dcab", so every group's Cin units average to the array's centre. Row 3 holds the Cf
units, placed so that each OTA's pair straddles the centre.

==========  =====================  =====================  ================
Cell        Cf of a and b (um)     Cf of c and d (um)     Each OTA's pair
==========  =====================  =====================  ================
amplifier1  -3.60 and +3.60        -10.80 and +10.80      centred (0.00)
amplifier2  -2.85 and +2.85        -8.55 and +8.55        centred (0.00)
==========  =====================  =====================  ================

The offsets are each Cf's distance in x from the centre of its Cin units, all
in the array's middle row, read from the GDS at commit 23e7f4c.

Comparator
~~~~~~~~~~

The comparator stands in three rows inside a substrate ring, with its
resistors beside and above it. The NMOS row holds xm9, xmb, xms, xmf, xmt, xmx
and xm10, with their gates and drains on five Metal2 tracks above the row in
the order vbn, sb, d, r and dc, so that sb has static neighbours and the dc
swing runs beside the static r. A tie strip separates it from the input pair,
four 3 um units between two dummies (DABBAD), with the tracks sa, da, db and sb
across the pair. The PMOS row holds the bias pair xmpd and xmpm and, in the six
columns of the pair, xm8, xm6, xm5, xm4, xm3 and xm7, so the loads and the two
output devices are mirrored over the pair and the da and db tracks reach over
equal spans. Beside xm7 and xm10 stand the two hold devices: xmph in series
with xm7's source and xmpl from dout to vss, whose gates are joined on a Metal4
riser from the hold pin on the bottom edge.

On the extracted core at ss_cold before the match, bias and injector were
drawn, the receive bench read first_edge_ns 136.62 and pwd_pct 11.50 with
these changes, against 134.82 and 11.71 before them
(`signoff sim signoff/trewur.toml receive --corner ss_cold` at commit f914bae
on 2026-12-26, and at 6765b7f on 2026-12-25). Of the comparator's own wiring,
that on da and db costs the most, because it adds to the charge that the off
side must lose before the loop regenerates; leaving it out of the netlist at
6765b7f cut first_edge_ns by 8.4 ns and pwd_pct by 0.8 points.

Supplies, shield and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vss and vdd run as Metal3 rails along the bottom and the top of the row, with
Metal5 and TopMetal1 straps over them that reach both side edges, joined by
via stacks where the block layouts leave room. The ports vss and vdd are the
TopMetal1 straps, so a chip grid lands on them. The straps keep 1.64 um from
every MIM and TopMetal1 shape of the blocks, which layout/core.py checks.

The MIM top plates of the amplifiers are 1 Gohm gate nodes on TopMetal1, so a
TopMetal2 plate on vss covers both amplifiers, tied by TopVia2 to the vss
strap. TopMetal2 wider than 30 um must be slotted (Slt.c) and no slot may lie
over a MIM (Slt.e1), so each 3 um slot is moved from its 12 um grid point to
the nearest place between the array rows. layout/core.py checks both rules and
that both arrays lie under the plate with 2 um to spare. The macro declares no
routing over the core.

The rooms above the detector and above the comparator, where the amplifiers
are taller, hold vdd to vss decoupling: xcd1 (39 x 35 um) and xcd2 (42 x 39 um),
4.5 pF in all. Their bottom plates join the vdd strap on Metal5 and their top
plates reach the vss shield through TopVia2 tabs. They stand in cells/core.spice
so that LVS sees them.

Match
-----

Cs (15 x 15 um) stands in the top left corner with its top plate on rfin,
which leaves on TopMetal1 at the left edge, and its bottom plate on rfg, which
reaches the top edge on Metal5 where the spiral lands. The trim stands directly
under Cs, so rfg climbs from the trim's gate bar straight into the plate with
no other wiring. The trim's well and substrate tie rings are on vss. The four
60 x 60 um bypass units stand in a 2 x 2 array on vbg, which leaves on
TopMetal1 at the top edge.

The extracted match adds 12.4 fF from rfg to vss and 1.5 fF from rfg to rfin.
With the trim's four fingers merged into one device as the schematic has it,
s11_worst_db reads -16.06, -9.65 and -10.62 dB at tt, ss_cold and ff_hot,
against -15.90, -9.63 and -10.70 on the schematic (`signoff sim
signoff/match.toml match` at commit 25d2060 on 2026-12-26). With the fingers
left apart, ss_cold read -8.94 dB, because the kit's model gives single
fingers more gate capacitance (Extracted netlist, below).

Bias tree
---------

The bias tree is one row of NMOS units, one row of PMOS units at l = 2 um, a
row of long devices and the start-up hold's logic, with the bent 200 um rppd
of the supply level along the bottom and the 45 x 45 um timer MIM at the right.
The rppd sets the width of the cell and the MIM its height. As read from the
extraction, from the left:

===========  ==================================================================
Row          Devices
===========  ==================================================================
NMOS, w5 l1  dummy, xmni, xmn2, xmref (two fingers), xmsink2 and xmsink
             stacked, xmn1, xmnr (eight fingers), dummy; then xmnc (w5 l4)
             between two w5 l4 dummies
PMOS, l2     dummy, xmpi, xmp2, xmpref, xmpb (w2), xmp1 (w1.9), xmpc, dummy,
             all others w1.3; then xmly, xmgt and the logic
long         xmgc (l 120 um), xmtc (l 45 um), xmpr (l 30 um), with xrly below
===========  ==================================================================

Every mirror unit stands in one orientation with its source on the left. xmpb
and xmp1 keep their own widths, because their ratios are not whole units, and
stand in the same row. The timer MIM lies over the right ends of xrly, xmtc and
xmpr with its vss bottom plate between. The cell has no decoupling and no
shield over the timer, whose top plate is a slow node.

Injector
--------

The source device xmsrc (w5 l8) stands alone at the left, 2 um from the rest.
The steering pair (xmsw on outp and xmdum on vdd) stands side by side and
shares its tail stripe, with the NAND and the inverter that drive it between.
The PMOS of the drive stand above their NMOS.

Ports
-----

Every port is a pin shape with a label in the cell's top cell. The tables are
printed by `make ports` (layout/ports.py) from the GDS built at commit 23e7f4c.
Positions are in um from the cell's lower left corner.

core (232.47 x 139.88 um)

========  =========  ======================  ====================================
Port      Layer      Edge                    Position
========  =========  ======================  ====================================
dout      Metal2     right                   x 231.47 to 232.47, y 17.70 to 18.10
hold      Metal2     bottom                  x 62.59 to 62.88, y 0.00 to 1.00
outp      Metal4     bottom                  x 42.85 to 43.35, y 0.00 to 1.00
rfg       Metal2     left                    x 0.00 to 1.00, y 15.60 to 16.00
vbc       Metal2     bottom                  x 193.27 to 193.57, y 0.00 to 1.00
vbg       Metal2     bottom                  x 0.85 to 1.15, y 0.00 to 1.00
vbn1      Metal2     bottom                  x 67.62 to 67.92, y 0.00 to 1.00
vbn2      Metal2     bottom                  x 135.69 to 136.00, y 0.00 to 1.00
vbr       Metal2     bottom                  x 80.41 to 80.70, y 0.00 to 1.00
vdd       TopMetal1  top, left and right     x 0.00 to 232.47, y 137.48 to 139.88
vss       TopMetal1  bottom, left and right  x 0.00 to 232.47, y 0.00 to 8.40
========  =========  ======================  ====================================

match (144.80 x 124.20 um)

========  =========  ======================  ====================================
Port      Layer      Edge                    Position
========  =========  ======================  ====================================
rfg       Metal5     top                     x 2.00 to 17.00, y 123.20 to 124.20
rfin      TopMetal1  left                    x 0.00 to 3.00, y 114.10 to 118.10
vbg       TopMetal1  top                     x 77.70 to 87.70, y 122.20 to 124.20
vss       Metal5     bottom and right        x 20.60 to 144.80, y 0.00 to 2.00
========  =========  ======================  ====================================

bias (205.10 x 49.30 um)

========  =========  ======================  ====================================
Port      Layer      Edge                    Position
========  =========  ======================  ====================================
hold      Metal3     top                     x 80.80 to 81.20, y 48.30 to 49.30
iref      Metal3     top                     x 15.50 to 15.90, y 48.30 to 49.30
ready     Metal3     top                     x 82.78 to 83.18, y 48.30 to 49.30
test_en   Metal3     top                     x 58.76 to 59.16, y 48.30 to 49.30
vbc       Metal3     top                     x 49.92 to 50.32, y 48.30 to 49.30
vbg       Metal3     top                     x 17.66 to 18.06, y 48.30 to 49.30
vbi       Metal3     top                     x 51.02 to 51.42, y 48.30 to 49.30
vbn1      Metal3     top                     x 24.76 to 25.16, y 48.30 to 49.30
vbn2      Metal3     top                     x 11.64 to 12.04, y 48.30 to 49.30
vbr       Metal3     top                     x 31.14 to 31.54, y 48.30 to 49.30
vdd       Metal5     top, left and right     x 0.00 to 205.10, y 46.80 to 49.30
vss       Metal5     bottom, left and right  x 0.00 to 205.10, y 0.00 to 2.50
========  =========  ======================  ====================================

injector (22.00 x 18.30 um)

========  =========  ======================  ====================================
Port      Layer      Edge                    Position
========  =========  ======================  ====================================
inject    Metal3     top                     x 14.94 to 15.34, y 17.30 to 18.30
outp      Metal3     top                     x 18.92 to 19.32, y 17.30 to 18.30
test_en   Metal3     top                     x 12.86 to 13.26, y 17.30 to 18.30
vbi       Metal3     top                     x 10.46 to 10.86, y 17.30 to 18.30
vdd       Metal5     top, left and right     x 0.00 to 22.00, y 15.80 to 18.30
vss       Metal5     bottom, left and right  x 0.00 to 22.00, y 0.00 to 2.50
========  =========  ======================  ====================================

Matched pairs
-------------

`make pex` prints the total wiring capacitance of each net that must extract
like its partner (the sum of the extraction's wiring capacitors on the net),
their difference against their mean, and hold's coupling to each, and fails
when a pair differs by more than 5% (scripts/pair_table.py). At commit 23e7f4c
on 2026-12-26:

=====================  ========  =========  ==========  ===============
Pair                   First fF  Second fF  Difference  hold to each fF
=====================  ========  =========  ==========  ===============
outp / outn            80.71     81.58      1.07%       0.30 / 0.29
op1 / on1              96.75     98.87      2.17%       0.41 / 0.31
op2 / on2              56.03     56.24      0.38%       0.16 / 0.08
xa1_gn_p / xa1_gn_n    63.43     64.04      0.96%       0.50 / 0.26
xa1_gp_p / xa1_gp_n    71.54     72.43      1.25%       0.41 / 0.12
xa2_gn_p / xa2_gn_n    55.16     56.02      1.55%       0.60 / 0.33
xa2_gp_p / xa2_gp_n    61.24     62.04      1.30%       0.12 / 0.11
xcmp_da / xcmp_db      10.50     10.79      2.74%       0.03 / 0.00
=====================  ========  =========  ==========  ===============

Before the busses were mirrored, at commit fc0a454, outp and outn read 69.42
and 85.77 fF (21%), op2 and on2 51.32 and 40.62 fF (23%), da and db 10.94 and
12.84 fF (16%), and hold coupled 9.39 fF to op1 and 9.06 fF to op2 against
0.05 and 0.00 fF to their partners. The totals rose by 5 to 14 fF, mostly with
the pin wires drawn to equal length and with the shield.

Checks
------

signoff judges every drawn cell clean in the kit's KLayout DRC deck and matched
to its schematic in LVS, in each configuration that lists it. The run of
`signoff run signoff/NAME.toml --only drc,lvs,pex` for core, match, bias and
injector at commit 23e7f4c on 2026-12-26 passed drc, lvs and pex on every
listed cell. The project's own rule script, layout/rules.py, measures two rules
that the deck does not report on these cells: LU.b (every part of an N+ area
outside a well within 20 um of a substrate tie) and the wide-line spacing rules
on Metal1 to Metal5 and TopMetal2. Both give no violation on any of the four
GDS, and tests/test_rules.py draws its own shapes just inside and just outside
each rule.

Extracted netlist
-----------------

Magic's extraction (`signoff extract layout/magic.toml`) writes every finger of
a multi-finger transistor as a device of its own, and keeps the shorted dummy
transistors and the dummy MIM units. scripts/reduce_extraction.py merges the
fingers back into one device with ng set to their count and their widths,
junction areas and perimeters summed, and drops the devices whose terminals all
sit on one net. The fingers of a MOS capacitor, such as the match's trim, merge
too, with each side's junctions summed apart. Every wiring capacitance is kept.
`make pex` writes the result to build/pex/NAME.spice, and every configuration
names it as the cell's extracted netlist, so every bench runs on it.

The merge matters for two reasons. The kit's model counts gate capacitance
differently for eight single-finger devices than for one eight-finger device:
in a scratch AC run at 2.45 GHz eight w=5u devices drew 6.4% more gate current
than one w=40u ng=8 device at the same bias, while their DC currents agreed to
1e-9. At the detector gate, and at the trim, that extra capacitance detunes the
match. The merged netlist also has far fewer transistors, which cuts the run
time, since device evaluation takes about 90% of it.

Magic extracts the body of each rppd as a net of its own that reaches no
device terminal, so its capacitance to the substrate floats (37.7 fF for a
detector load). The kit's rppd model already holds that capacitance between
each terminal and the body node when it is simulated as drawn (postsim left at
0): an AC run of the detector load alone (w=1u l=61u b=4, both ends driven,
res_typ) gave 43.6 fF, and 21.8 fF from one end with the other grounded. The
floating body nets are therefore left as they are, and folding them onto the
terminals would count the capacitance twice.

Design failures met
-------------------

Floating dummy plates
   The dummy MIM units of the amplifier arrays had their plates joined to each
   other and to nothing else. On the extracted core each was a node with no DC
   path, the operating point failed to converge, and ngspice fell back to a
   transient operating point, which leaves the start-up timer discharged and the
   amplifiers held. The dummy ring is now tied to vss on TopMetal1, and every
   run adds a 1e15 ohm shunt at each node.

Kick at the release of the hold
   On the extracted core op2 and on2 jumped 164 mV apart when the start-up hold
   released, enough to raise dout, because the gate tracks and busses of the
   outp OTA ran beside hold and those of the outn OTA beside holdb. The tracks
   were reordered so that each gate has the same kind of neighbour on both
   sides, and the kick fell to 6 mV at op2. A first cut of the mirrored busses
   placed hold and holdb beside vrp, where hold coupled 16.9 fF to vrp and
   12.6 fF to vcas, and settle_us at tt rose to 586.8 us; hold and holdb were
   moved to the centre line (487.8 us). Settling at tt is still slower than
   the 439.8 us of the earlier layout, and the hold wiring is the cause: with
   all 77 wiring capacitors on hold and the two holdb nets taken out of a copy
   of the extraction, the startup bench read 442.6 us, against 496.2 us on the
   extraction itself (scratch configuration beside signoff/bias.toml, both at
   commit 8e5c36b on 2026-12-26, with every cell drawn). hold's largest
   couplings are to the bias nodes (6.8 fF to vcas, 3.8 fF to vcb, 3.5 fF to
   vbr, 2.5 to 2.8 fF to vbn1 and vbn2), which the release edge kicks, and
   0.5 to 0.6 fF to gn_p against 0.3 fF to gn_n, because hold runs on the left
   of the centre line and holdb on the right. This is not repaired; the figure
   stays well inside its 1000 us limit.

Gate bus beside the stage input
   The mirrored busses put each gate bus gp of the PMOS halves 0.8 um from its
   stage's input bus over the height of the array. It extracts 19.1 and
   19.2 fF (amplifier1) and 16.4 and 16.5 fF (amplifier2) to that bus, in
   parallel with the 150 and 73.5 fF of Cin, so the step at the comparator
   is 12.5 to 15% above the schematic's at every corner (Crossings note,
   Rerun on the drawn receiver). The couplings are mirrored, so the pair
   table holds, but they are wiring and follow the metal corners rather than
   the MIM's. A static line between gp and the input bus would remove them;
   it is not drawn yet.

Layout scripts started at once
   In the run of `.ci/run` on a clean clone on 2026-12-26 at commit 103d032
   the build of the planted fault injector_source_width failed: the kit's
   PCell library writes each PCell's preprocessed source to a fixed name in
   the temp folder and deletes it after loading, and two layout scripts
   started together by the fault builds removed each other's files
   (FileNotFoundError on ptap1_code_pre.py). layout/kit.py now gives each
   script a temp folder of its own. Six copies of layout/injector.py started
   together, three times over, failed 5 of 18 times before the change and
   0 of 18 after it.

Operating point of the extracted receiver
   In the first 30-sample trip run on the extracted core, the operating point
   of 6 of the 30 samples at tt failed to converge by gmin and source stepping,
   and ngspice took the state after a 10 us transient, in which the start-up
   timer has not yet charged. Every configuration now sets that transient to
   1.5 ms, long enough for the hold to release and the chain to settle.

Drops in the way of a mirrored bus
   In amplifier2 the drops could not all be cleared by any order of the
   horizontal tracks, because the order constraints formed a circle. xmhp now
   takes its gate contact on the right when a bus is in the way on the left.
   A mirrored device's strips already come back from the PCell in mirrored
   order, and reversing them again put a vbn drop on vcb. The device rows are
   spread with one more gap than devices, so that a row is symmetric, and two
   wires of one net either overlap or keep the full Metal2 space (M2.b).

Unequal da and db
   The comparator's first cut put xm8 at the far left of the PMOS row, away
   from xm7, so db reached 12.84 fF against 10.94 fF on da. With xm8 beside
   the loads, da and db still differed by 6.7% because the sb track ran beside
   db only; the loads were then mirrored over the pair and the pair tracks
   ordered sa, da, db, sb, and the drain tracks swapped, which brought the
   pair to 2.7%.

Decoupling that no longer fitted
   The mirrored amplifiers came out 4.55 um lower, and the 39 x 39 and 42 x 40
   um decoupling units no longer fitted between the blocks and the vdd strap.
   They were cut to 39 x 35 and 42 x 39 um.

Slotted shield
   A solid TopMetal2 shield wider than 30 um broke Slt.c, and slots on a plain
   grid lay over MIMs (Slt.e1). The slots move to the nearest place clear of
   the MIMs, and the decoupling units, too wide for any slot, stay uncovered.

Bias and injector cells
   The kit's PCell takes the width of all fingers together, so xmref and xmnr
   first came out at a half and an eighth of their width. A tie strip whose
   ends summed off the 10 nm grid put 2,388 contacts off grid (the cell width is
   now snapped to 0.1 um). The w=0.15u PCell's 0.16 x 0.26 um stripe is under
   the Metal1 area rule (M1.d) and needed a patch where it stays bare, a
   TopVia1 pad stood 0.05 um out of the timer's tab (TM1.b), and the
   injector's vdd column stopped 0.09 um short of its stack, which LVS found as
   an open drain on xmdum.

Spiral inside the match
   While the match's schematic still instanced the spiral, a configuration that
   gave the spiral only as a model file failed, because signoff takes a cell's
   subcircuits from the cell's own files. The spiral now stands at the receiver
   level and in every bench that instances the match, and every configuration
   of kind analog reads it from its model files.
