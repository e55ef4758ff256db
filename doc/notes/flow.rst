Controller implementation
=========================

The test controller (``rtl/controller.sv``) is placed and routed by the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME`` with its ihp-sg13g2 platform and
the sg13g2_stdcell library. The platform, the scripts and the Makefile of the
flow are used as installed. The design's own files are in ``flow/``. The
controller runs from the 16 MHz tester clock and is timed at the slow and fast
Liberty corners with a 5% derate, as the Trewur architecture (section Model)
plans.

Running the flow
----------------

``python3 flow/run.py [folder]`` is run from the project's root. It runs the
flow's ``make finish`` in build/flow, in $SIGNOFF_DIR when signoff runs it as
the flow bench, or in the folder given. The flow's results, logs, reports and
objects in that folder are deleted first, so every run starts from synthesis.
Nothing is written into the repository or into the flow's installation. The
flow's ``make lvs`` is never called, because it fails as installed.

The flow's helper scripts call ``python3`` by name and need PyYAML, which the
project's venv does not have. The script therefore puts a ``bin/python3`` link
to $PYTHON_EXE (``/usr/bin/python3`` when unset) ahead of the path for the flow.
The flow runs on two threads (NUM_CORES).

Once the flow has finished, the script prints five figures as ``name = number``
lines.

====================  ===========================================================
Figure                Source
====================  ===========================================================
violations            violations in the detailed router's last DRC report
                      (5_route_drc.rpt), plus the nets that OpenROAD's
                      check_antennas reports on 6_final.odb
setup_slack_slow_ns   worst late slack at the slow corner (setup, recovery and
                      the bound on the asynchronous inputs)
hold_slack_slow_ns    worst early slack at the slow corner (hold and removal)
setup_slack_fast_ns   as setup_slack_slow_ns, at the fast corner
hold_slack_fast_ns    as hold_slack_slow_ns, at the fast corner
====================  ===========================================================

Each corner is timed in an OpenSTA session of its own (``flow/timing.tcl``)
that loads that corner's Liberty alone, the final netlist 6_final.v, the
parasitics that the flow extracted into 6_final.spef, the committed SDC, and
propagated clocks. The flow's extraction rules hold one corner, so both corners
are timed with the same parasitics.

The script exits non-zero and prints no figure when a step of the flow fails, a
report or result is missing, a line of the DRC report is not understood, the
report and the router's own count (detailedroute__route__drc_errors in
5_2_route.json) disagree, a slack is missing or not a finite number, or a net
that drives a load has no parasitics. The dummy loads that the clock tree
builder adds drive nothing and are the only drivers without parasitics.
``tests/test_flow.py`` checks the parsing against cut-down reports of a run,
kept in tests/cases.

Constraints
-----------

``flow/controller.sdc`` treats every port as a tester pin except dout and
ready, which are asynchronous.

========================  ==========================  ====================================
Ports                     Constraint                  Reason
========================  ==========================  ====================================
clk                       62.5 ns period              16 MHz tester clock
rst_n, test_en, start,    input delay 2 ns min,       the tester drives its inputs 2 to
delay[4:0]                15 ns max                   15 ns after its clock edge
inject, done, sout,       output delay 0 min,         the tester strobes 15 ns ahead of
strobe                    15 ns max                   the next edge, and no output may
                                                      change before the edge
dout, ready               max delay 10 ns without     each enters a two-flop
                          clock latency, no hold      synchroniser at any time, so only
                          check                       its wire to the first stage is
                                                      bounded
all inputs                driven by sg13g2_buf_4
all outputs               10 fF load
whole design              derate 0.95 early,          on-chip variation
                          1.05 late
========================  ==========================  ====================================

The derate is a global ``set_timing_derate``, which OpenSTA applies to cell and
net delays on clock and data paths. Setup and hold times are not derated. The
flow passes the constraints from step to step through its own ``write_sdc``,
which keeps the derate and the exceptions (as 6_final.sdc of the run below
shows).

Settings
--------

=========================  ===================================  ==========================================
Variable                   Value                                Reason
=========================  ===================================  ==========================================
SYNTH_HDL_FRONTEND         slang                                the RTL is SystemVerilog (enum type, casts)
CORNERS                    slow fast                            the flow otherwise repairs one corner
SLOW_LIB_FILES             sg13g2_stdcell_slow_1p08V_125C.lib   the platform's slow corner
FAST_LIB_FILES             sg13g2_stdcell_fast_1p32V_m40C.lib   the platform's fast corner
HOLD_SLACK_MARGIN          0.1 ns                               hold is repaired on estimated
                                                                parasitics, before the final extraction
CORE_UTILIZATION           40%                                  room for repair buffers, and detailed
                                                                routing clean in five iterations
PLACE_DENSITY              0.6
MAKE_TRACKS                flow/make_tracks.tcl                 Metal1 to Metal5 get the cells' pin grid,
                                                                0.48 um in x and 0.42 um in y from the
                                                                first row's origin, which the platform's
                                                                tracks miss
FASTROUTE_TCL              flow/fastroute.tcl                   layer adjustment of 0.3 on Metal2 to Metal5
CTS_CLUSTER_SIZE           8                                    the Liberty limits every fanout to 8,
                                                                clock nets too
CTS_BUF_DISTANCE           50 um                                at 100 um the root buffer drove 16 branch
                                                                buffers
FILL_CELLS                 sg13g2_fill_1 sg13g2_fill_2          no decap cells
PRE_DETAIL_ROUTE_TCL       flow/fill.tcl                        fillers are placed before detailed
                                                                routing, so the router sees them
=========================  ===================================  ==========================================

The root fanout of 16 was found in a trial run on 2026-12-25 with
CTS_BUF_DISTANCE = 100 and otherwise the committed settings, where the flow's
final report listed it as the one max fanout violation.

The RTL holds 87 register bits. Synthesis keeps 89 flip-flops, since it
recodes the six-state sequencer one-hot (6 bits instead of 3) and drops
shifter[0], which is always 0.

Result
------

The run below was made on 2026-12-25 at 19:42 UTC at commit 9d39965 by
``python3 flow/run.py`` from the project's root, with build/venv/bin first on
the path. The script picks no analog corner, since it times its own slow and
fast corners.

=====================  ==========
Figure                 Value
=====================  ==========
violations             0
setup_slack_slow_ns    9.7124
hold_slack_slow_ns     0.2862
setup_slack_fast_ns    9.8845
hold_slack_fast_ns     0.118
=====================  ==========

The setup figures are set by the 10 ns bound on dout and ready. The worst
register-to-register and input-to-register setup slack is 45.71 ns at slow and
46.77 ns at fast, and the worst recovery slack 45.99 ns and 46.88 ns. Both
hold figures come from the synchroniser's second stage, with removal at 1.90 ns
and 1.94 ns. No max slew, capacitance or fanout violation is reported at
either corner.

================================  ==============================================
Quantity                          Value
================================  ==============================================
die                               183.36 x 183.36 um (0.0336 mm2)
core                              21236 um2
standard-cell area                9696 um2 (46% of the core)
standard cells                    613, fillers excluded
flip-flops                        89 (sg13g2_dfrbpq_1)
clock tree                        27 buffers and 7 dummy loads, 4 levels
timing repair buffers             53
fillers                           3269
detailed routing                  13644 um of wire, 4041 vias, 5 iterations
run time                          96 s wall, 123 s CPU (110 s user, 13 s
                                  system), detailed routing 47 s of it
================================  ==============================================

The same command, run as a command bench with no corners (``command = "python3
flow/run.py"``, ``cell = []``) through ``signoff sim`` with a scratch
configuration that includes signoff/trewur.toml, gave the same five figures at
the same commit, met all five rows flow_routed, setup_slow, hold_slow,
setup_fast and hold_fast, and took 98 s wall and 126 s CPU.

Not run
-------

The KLayout DRC deck was not run on 6_final.gds, and no LVS was run. Signoff's
own timing check was not applied, because the logic has no configuration of
kind block. The clock-pin slew, port skew and exception checks that it makes
were therefore not made. The typical corner was not timed. The slow and fast
Liberty corners (1.08 V at 125 C and 1.32 V at -40 C) cover the supply range
of the analog corners and lie beyond their temperatures.
