Long-burst margin
=================

The comparator's rising trip must stay below the comparator input for the whole
of every high chip, including the high chips late in a long burst, where the two
AC-coupled stages have moved the baseline. The budget of the Trewur architecture
(section Signal, noise and power budget) puts the rising trip plus 3 sigma of its
mismatch spread below the lowest high level of a 254-chip burst at every corner,
with an offset sigma of at most 4 mV. The comparator's trip falls with
temperature as the step does, through its source resistors and a gate-voltage
share of its offset current, and this note checks the margin on the extracted
core.

Testbench
---------

``runs/longburst.toml`` includes the receiver configuration, so the core, the
match, the bias tree and the injector are Magic's extractions of their GDS with
the fingers merged, and only the spiral is a model. (In the first runs, under
First results below, only the core was drawn.) The deck, ``runs/longburst.sp``,
is the testmode testbench: the controller runs in d_cosim from a 16 MHz tester
clock, waits 32 chips and sends 127 PRBS-7 bits (254 chips) through the
injector, sampling at delay 12. The run lasts 300 us. The comparator input,
v(xrx.xcore.op2) - v(xrx.xcore.on2), is written every 10 ns together with op1,
on1, inject and dout.

The comparator inside the extracted core is part of a flat netlist and cannot be
driven on its own. A comparator sample therefore sits beside the receiver on its
own bias block, and it draws its own mismatch from the same distribution. It is
the schematic subcircuit of ``cells/comparator.spice``, which the deck reaches
through ``cells/receiver.spice`` and ``cells/core.spice`` (the extractions
replace only the subcircuits of the drawn cells). Its inp follows op2, which
moves by less than 1 mV during the burst, and its inn sits a triangle below inp, from -30 mV
at 10 us up to 110 mV at 150 us and back to -30 mV at 290 us. The sample thus
works at the common mode of the comparator in the chain (1.02 V at ff_hot,
0.84 V at tt and 0.67 V at ss_cold), and the triangle moves at 1 mV/us, so the
trips are static. The op2 level is faded in over the first 2 us, because a sample
tied to op2 in the operating point made the DC solution fail for seeds that
converge without it.

Note that the run samples two mismatch draws that are independent. The lowest
high level carries the mismatch of the detector, both stages and the comparator
in the chain (as the idle offset of the chain and the size of the step), and
the trip carries that of the comparator sample.

Figures
-------

``runs/longburst.py`` reads the written record and the controller's nets.

======================  ==============================================================
Figure                  Definition
======================  ==============================================================
idle_mv                 mean comparator input before the first injected chip
lowest_high_mv          lowest comparator input over every run of high chips, from
                        0.5 us after inject rises until it falls
lowest_high_us          time of that low point
high_runs               runs of high chips, which must be the 96 of the burst
burst_mean_shift_mv     mean input over the second half of the burst, less idle_mv
rising_trip_mv          triangle level where the sample's output rises through vdd/2
falling_trip_mv         triangle level where it falls through vdd/2
margin_mv               lowest_high_mv less rising_trip_mv, for one sample
bit_errors              count read out by the controller, as in the testmode testbench
bits_checked            sample strobes of the controller, halved
======================  ==============================================================

A sample fails when ngspice reports a transient operating point, when the burst
is incomplete, when the sample's output does not rise and fall exactly once, or
when the controller never reads out its count. ``runs/longburst.py summary``
lists every sample of a corner, leaves out and names the failed ones, and gives
the margin of the corner as the worst lowest high level less the mean rising
trip and 3 sigma of the rising trips. It exits with an error when a sample has
failed.

Results
-------

``make long-burst`` was run on 2026-12-26 at commit e0e6b38, with every block
but the spiral drawn and extracted, from 01:55 to 02:34 UTC (38 min 34 s of
wall time, five runs at once):

===================================  ==========  ==========  ==========
Figure                               ff_hot      tt          ss_cold
===================================  ==========  ==========  ==========
samples run                          30          10          10
samples measured                     30          9           10
lowest high level, worst (mV)        56.3        74.2        100.0
lowest high level, best (mV)         80.3        102.8       137.0
rising trip, mean (mV)               37.1        45.1        51.2
rising trip, sigma (mV)              2.60        2.72        2.61
rising trip, mean plus 3 sigma (mV)  44.9        53.2        59.0
margin (mV)                          11.4        21.0        41.0
bit errors, measured samples         0           0           0
settled shift of the mean (mV)       26.8 to     37.2 to     60.6 to
                                     40.8        54.3        85.6
wall time a sample (min)             3.8         3.7         3.7
===================================  ==========  ==========  ==========

The margin holds at every corner over the measured samples, and the trip sigma
stays under 3 mV. ff_hot remains the binding corner. The lowest high level
comes 17.5 to 58.0 us after the first injected chip (at 33.07 us), in the
undershoot of the two high-passes. Every measured sample decoded its 127 bits
without error. tt sample 10 was not measured: its operating point failed by
gmin and by source stepping, and ngspice's transient operating point then
stopped on a time step too small at the supply source, so the run ended
without a record and ``runs/longburst.py summary`` exits with an error for tt,
which is why the make target failed. Its cause was not looked into further.

The wall time a sample runs from the deck that signoff wrote to the end of
ngspice's log, with five runs at once and one static-trip run beside them on 8
cores, so it tracks CPU time. The failed tt sample ended after 8 s and is left
out of its mean.

Against the first results below, the lowest high levels rose by 5.7 mV
(ff_hot), 4.5 mV (tt) and 4.0 mV (ss_cold) at the worst sample, and by 9.3 to
28.7 mV at the best, while the mean rising trips moved by less than 0.4 mV and
their sigma fell by 0.1 to 1.0 mV. The step at the comparator is 12.5 to 15%
larger on the drawn receiver, because each amplifier's PMOS gate bus couples to
its stage's input bus (Layout note, Gate bus beside the stage input, and
Crossings note, Rerun on the drawn receiver). The settled shift of the mean,
which grows faster than the step (Settled mean of a long burst), rose at its
upper end by 6.9 mV at ff_hot, 9.2 mV at tt and 15.3 mV at ss_cold. Between
the two runs the extraction's fingers were merged, the start-up level and the
operating point were repaired, the comparator was resized and the match, bias
tree and injector were drawn; the moves were not split among these changes
beyond the step.

Each sample's lowest high level and rising trip in this run (mV):

======  ===========  ===========  =======  =======  ============  ============
Sample  ff_hot high  ff_hot trip  tt high  tt trip  ss_cold high  ss_cold trip
======  ===========  ===========  =======  =======  ============  ============
1       72.3         37.7         94.3     45.1     126.0         51.1
2       65.0         34.0         87.7     41.2     118.1         47.2
3       65.0         42.7         85.7     50.2     115.0         56.0
4       72.4         37.6         98.0     44.9     130.7         50.9
5       75.0         37.6         96.0     45.1     126.4         51.1
6       70.7         37.0         89.9     44.5     118.7         50.6
7       79.5         40.1         102.8    47.8     137.0         53.8
8       56.3         37.5         74.2     44.9     100.0         50.9
9       63.3         34.7         86.0     41.8     115.4         47.6
10      70.6         38.3         op failed         129.7         52.3
11      63.3         29.4
12      75.2         35.5
13      77.7         36.2
14      69.6         34.7
15      80.3         37.8
16      75.9         39.3
17      70.6         34.1
18      70.8         38.1
19      76.9         36.3
20      69.0         33.9
21      71.9         36.2
22      70.6         39.6
23      68.3         38.8
24      70.3         41.2
25      70.8         38.8
26      72.2         40.1
27      72.7         37.3
28      77.8         35.9
29      74.6         36.6
30      75.2         35.7
======  ===========  ===========  =======  =======  ============  ============

First results
-------------

The first runs were made on 2026-12-25 with only the core drawn (Runs, below).

===================================  ==========  ==========  ==========
Figure                               ff_hot      tt          ss_cold
===================================  ==========  ==========  ==========
samples run                          30          10          10
samples measured                     28          10          7
lowest high level, worst (mV)        50.6        69.7        96.0
lowest high level, best (mV)         71.0        92.9        108.3
rising trip, mean (mV)               37.4        44.8        51.3
rising trip, sigma (mV)              2.73        3.56        3.62
rising trip, mean plus 3 sigma (mV)  45.6        55.5        62.1
margin (mV)                          5.0         14.3        33.9
bit errors, measured samples         0           0           0
settled shift of the mean (mV)       25.3 to     36.3 to     60.0 to
                                     33.9        45.1        70.3
CPU time a sample (min)              5.9         4.7         3.4
===================================  ==========  ==========  ==========

Over the measured samples the margin holds at every corner, and the trip sigma
stays under 4 mV. At ff_hot it is 5.0 mV, so the fast, hot corner remains the
binding one. The lowest high level is reached 18 to 58 us after the burst
starts, in the undershoot of the two high-passes, and the high chips then rise
again as the mean of the burst settles above idle. Every measured sample decoded its 127 bits without error.

The CPU time at ff_hot is the user time of the whole make target over its 30
samples (176.5 min, extraction and the build included). At tt and ss_cold it is
the time from each deck to the end of its log with three runs at once, whose sum
agrees with the 80.7 CPU min of that invocation. Both ss_cold samples without a
burst ended early. The deck carries the comparator sample and writes eight nodes
every 10 ns, so these times are above those of the testmode testbench itself,
whose budget is 3.5 CPU min a corner.

Each sample's lowest high level and rising trip (mV):

======  ===========  ===========  =======  =======  ============  ============
Sample  ff_hot high  ff_hot trip  tt high  tt trip  ss_cold high  ss_cold trip
======  ===========  ===========  =======  =======  ============  ============
1       55.8         36.1         78.2     43.6     106.5         50.0
2       56.9         38.8         78.9     46.4     106.7         52.8
3       66.4         32.9         88.7     40.1     op failed
4       59.3         42.4         80.4     49.6     108.3         55.5
5       50.9         37.2         74.4     44.7     103.7         51.1
6       55.8         32.7         75.8     40.0     102.7         46.3
7       50.6         34.1         69.7     41.4     96.0          47.7
8       60.8         37.0         83.3     44.5     no burst
9       71.0         40.8         92.9     48.2     no burst
10      57.4         41.6         79.3     49.2     107.3         55.6
11      op failed
12      62.6         41.0
13      63.4         38.9
14      57.4         40.8
15      57.4         33.5
16      63.5         38.7
17      54.9         33.7
18      65.8         39.2
19      54.1         36.1
20      62.8         36.9
21      66.5         39.4
22      62.0         39.6
23      63.7         37.8
24      59.2         35.3
25      58.1         35.3
26      54.1         37.7
27      61.2         35.3
28      op failed
29      56.9         36.1
30      61.0         39.0
======  ===========  ===========  =======  =======  ============  ============

Settled mean of a long burst
----------------------------

A linear AC-coupled chain brings the mean of a Manchester burst, which is high
half of the time, back to the idle level. On the extracted core at ff_hot the
mean of the comparator input settles 29.0 mV above idle instead (mean of the 28
measured samples, 25.3 to 33.9 mV). The table gives the nominal ff_hot scratch
run that saved the gate nodes, with each level less its value in the 20 us before
the burst. The late mean is taken over the second half of the burst.

=========================================  ==========  ==========  ==========
Node or difference                         first high  late mean   late low
=========================================  ==========  ==========  ==========
op1 - on1                                  27.9 mV     -3.1 mV     -9.8 mV
op2 - on2                                  104.6 mV    29.5 mV     4.4 mV
op2 (quiet side)                           0.6 mV      0.0 mV      -0.3 mV
on2 (signal side)                          -104.0 mV   -29.5 mV    -4.7 mV
amplifier2 PMOS gate gp_n                  -0.2 mV     0.7 mV      0.8 mV
amplifier2 NMOS gate gn_n                  0.8 mV      -0.4 mV     -0.6 mV
amplifier2 PMOS stack, gp_n - on2          103.8 mV    30.2 mV     5.4 mV
amplifier1 PMOS stack, gp_p - op1          -27.7 mV    3.4 mV      10.0 mV
=========================================  ==========  ==========  ==========

The shift is made in amplifier2. Amplifier1 shifts op1 by -3.1 mV, but that is a
DC level at the input of an AC-coupled stage, and on2 falls by 29.5 mV while both
gates of its OTA stay within 1 mV of rest. The whole shift therefore lies across
the PMOS feedback stack from gp_n to on2 (30.2 mV). Apart from the leakage of the
open hold switch beside it, that stack is the only DC path of gp_n, so its mean
current hardly changes with the burst, and a linear resistor would keep its mean
drop. The stack of four weak-inversion devices, whose gates sit at a fixed vrp,
passes the same mean current only with about 30 mV more mean drop, because on2
is pulled 80 to 100 mV below rest on every high chip and returns to within 5 mV
of rest on the low chips. Amplifier1 does the same on its 28 mV swing, where the
stack from gp_p to op1 takes 3.4 mV more.

A second scratch run sized the injector source at w=2.5u in place of 5u, which
gave a step of 42.2 mV at the comparator input in place of 104.6 mV (a ratio
of 0.40). The settled shift fell to 5.1 mV, against 4.8 mV for a shift that goes
as the square of the step and 11.9 mV for one that goes as the step. At op1 it
fell to -0.8 mV, against -0.5 and -1.3 mV. Its operating point failed, and
ngspice started it from a transient one, so op2 and on2 were still rising (by 63
to 68 mV over the burst). These two figures are therefore only indicative.
Across the corners of the mismatch runs the step grows 1.7 times from ff_hot to
ss_cold, and the settled shift over the square of the step is 2.7/V at ff_hot,
2.4/V at tt and 2.2/V at ss_cold. Process and temperature change between them
as well, so they are no clean test of the law.

The shift raises the high chips late in the burst. The lowest high level comes
earlier, 18 to 58 us into the burst, while the mean is still settling.

Failed samples
--------------

Two kinds of failure left samples out of the first runs. In ff_hot samples 11
and 28 and ss_cold sample 3 the DC operating point failed, and ngspice started the transient from a
transient operating point, which left the amplifiers off rest (in ff_hot sample
11 op2 started at 0.75 V and was still rising at the burst). In ss_cold samples
8 and 9 the operating point converged, but the start-up hold was still asserted
at 1.08 V. The supply-level node y of the bias block sat at 0.745 V and 0.777 V,
against 0.649 to 0.732 V in the samples that released, so good stayed low,
ready never rose and the controller sent no burst. Such a part would never leave
its start-up hold at 1.08 V. The testmode and startup testbenches are run
without mismatch.

A first 30-sample run at ff_hot, with the comparator sample tied to op2 from the
operating point, lost samples 12 and 20 to a failed operating point in the same
way, and the fade-in was added. Both samples converged in the run above.

Runs
----

Every run was made from the project's root (the first on 2026-12-26 in a
worktree at that commit, the others on 2026-12-25).

===============================================  ========  ==============================================================
Run                                              Commit    Command
===============================================  ========  ==============================================================
drawn receiver, 30 samples at ff_hot, 10 at tt   e0e6b38   ``make long-burst LONG_BURST_JOBS=5``, which also prints the
and ss_cold (Results)                                      summaries
ff_hot, 30 samples                               b868c5c   ``make long-burst``
ff_hot figures above                             f23ef59   ``build/venv/bin/python runs/longburst.py summary
                                                           build/longburst/ff_hot/spec/longburst``
tt and ss_cold, 10 samples each                  d2ece6c   ``signoff sim runs/longburst.toml longburst --corner
                                                           tt,ss_cold --samples 10 -j 3 --out build/longburst/tt_ss_cold``
tt and ss_cold figures above                     f23ef59   ``build/venv/bin/python runs/longburst.py summary
                                                           build/longburst/tt_ss_cold/spec/longburst CORNER``
first ff_hot run, samples 12 and 20 failed       0f18437   ``make long-burst``
scratch runs, nominal ff_hot                     d2ece6c   ``signoff sim build/longburst/scratch/scratch.toml full half
                                                           --corner ff_hot --samples 0 -j 2``
===============================================  ========  ==============================================================

The scratch decks were copies of ``runs/longburst.sp`` without the comparator
sample, with the injector and receiver subcircuits copied under new names (the
source at w=5u and at w=2.5u) and the gate and stack nodes of both stages
written. They are not kept in the repository. The settled-shift table comes from
``build/longburst/scratch/analyse.py``, a scratch script that takes each level
less its mean over the 20 us before the burst.

After the first runs
--------------------

The first runs were made on branch commits that still had Magic's unmerged
extraction, the first start-up level detector and ngspice's default transient
operating point. Two of the failures they met have been repaired since. The
hold that never released at ss_cold (samples 8 and 9) came from the level
detector's spread (Baseband chain and bias, start-up level above the lowest
supply), and every ss_cold sample of the run on the drawn receiver released it.
The failed operating points are met by an operating point hint in every bench
and by a transient fallback long enough for the hold to release (Layout note,
operating point of the extracted receiver); in the run on the drawn receiver
49 of 50 samples converged, and tt sample 10 failed with the fallback as well
(Results).
