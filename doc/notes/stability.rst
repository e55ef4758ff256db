Amplifier stability
===================

Each amplifier stage holds two current-reuse inverter OTAs, one for each output.
Every OTA closes its own loop from its output through the two feedback
capacitors Cf to its NMOS and PMOS gates. The loop rows stability_first and
stability_second take the lower phase margin of the two OTAs of a stage, and
need at least 60 degrees at every corner.

Loop bench and explicit break
-----------------------------

The loop bench runs on the extracted core, where each OTA output is one flat net
and no loop can be broken. It derives the return ratio from the closed-loop gain
of each stage by the asymptotic-gain model (see Baseband chain and bias, Loop
bench). The gain is the ratio of the stage output to the stage input node, so
the return ratio that it gives is that of a stage whose input is held by an
ideal source.

``make loop-break`` checks the bench against an explicit double-injection
(Middlebrook) break on the schematic. ``scripts/loop_break.py netlist`` writes a
copy of the receiver in which the two drains of every OTA are split from the
output net by a zero-volt source, with a current source on the load side. The
bench ``benches/loop_break.sp`` injects a unit voltage and then a unit current
at each break in turn, and ``scripts/loop_break.py`` combines the two loop gains
as T = (Tv Ti - 1)/(Tv + Ti + 2). Everything else, the detector, the next stage
and the comparator included, keeps its place, so the break sees each stage in
its real surroundings.

========  ===========  =======================================
OTA       Output net   Closed-loop bench figure
========  ===========  =======================================
a1p       op1          pm_first_outp_deg
a1n       on1          pm_first_outn_deg
a2n       on2          pm_second_outp_deg (driven from op1)
a2p       op2          pm_second_outn_deg (driven from on1)
========  ===========  =======================================

Results
-------

Both runs are from ``make loop-break`` on 2026-12-25 at commit 9ce87f7, on the
schematic at tt, ss_cold and ff_hot. It runs ``signoff sim runs/loop_break.toml
loop_break --corner tt,ss_cold,ff_hot --schematic -j 2`` and ``signoff sim
signoff/trewur.toml loop --corner tt,ss_cold,ff_hot --schematic -j 2``. The loop
bench prints its gain margin for each stage only. The closed-loop gain margins
of single OTAs below were computed from the same run's sweep files with the
functions of ``scripts/loop.py``.

=======  ========  ===========  ===========  ==========  ===========  ===========
Corner   OTA       PM explicit  PM closed    Difference  GM explicit  GM closed
=======  ========  ===========  ===========  ==========  ===========  ===========
tt       a1p       112.99       105.51       7.48        32.59        48.11
tt       a1n       112.99       105.36       7.63        32.51        48.05
tt       a2n       107.75       98.12        9.63        31.11        48.80
tt       a2p       109.18       99.48        9.70        30.63        48.15
ss_cold  a1p       113.24       105.45       7.79        33.22        48.70
ss_cold  a1n       113.27       105.32       7.95        33.13        48.63
ss_cold  a2n       107.36       97.00        10.36       31.47        49.40
ss_cold  a2p       108.68       98.24        10.44       30.95        48.63
ff_hot   a1p       113.17       105.98       7.19        32.23        47.88
ff_hot   a1n       113.13       105.81       7.32        32.16        47.84
ff_hot   a2n       108.78       100.10       8.68        30.95        48.27
ff_hot   a2p       110.42       101.67       8.75        30.51        47.74
=======  ========  ===========  ===========  ==========  ===========  ===========

Phase margins are in degrees and gain margins in dB. Every margin meets the
60-degree rows both ways. The explicit break reads 7.2 to 10.4 degrees more
than the loop bench, and for both OTAs of amplifier2 at ss_cold the difference
exceeds 10 degrees (10.36 and 10.44 degrees).

Neither gain margin column is a gain margin proper. In no sweep does the phase
of the return ratio reach -180 degrees. The explicit break ends at 1 GHz with
the phase at -169 to -171 degrees, and the loop bench uses its return ratio up
to 1 GHz, where the phase is only -111 to -126 degrees. Both scripts then print
the attenuation at 1 GHz, so the columns are lower bounds, and they differ
because the two return ratios part above about 50 MHz.

At tt the explicit return ratio of a1p is 19.7 dB at low frequency and falls
3 dB by 0.56 MHz. Its phase flattens at -60 to -68 degrees from 2 to 10 MHz,
crosses unity near 9 MHz, and passes -90 degrees only at 50 MHz. For a2n the
figures are 16.5 dB, 0.94 MHz, -43 to -68 degrees and 14 MHz.

Rerun on the drawn receiver
---------------------------

``make loop-break`` was run again on 2026-12-26 at commit e0e6b38, after the
comparator was resized and given its hold devices on dout (L7 of the design
review) and the core's decoupling was added; it still runs on
the schematics, so the drawn layout does not enter it. It took 129 s of wall
time.

=======  ========  ===========  ===========  ==========  ===========
Corner   OTA       PM explicit  PM closed    Difference  GM explicit
=======  ========  ===========  ===========  ==========  ===========
tt       a1p       113.41       105.71       7.70        32.67
tt       a1n       113.48       105.61       7.87        32.59
tt       a2n       109.02       99.43        9.59        30.67
tt       a2p       110.20       100.64       9.56        30.08
ss_cold  a1p       113.41       105.66       7.75        33.23
ss_cold  a1n       113.46       105.54       7.92        33.14
ss_cold  a2n       108.47       98.00        10.47       31.60
ss_cold  a2p       109.58       99.10        10.48       31.03
ff_hot   a1p       113.30       106.17       7.13        32.24
ff_hot   a1n       113.34       106.08       7.26        32.16
ff_hot   a2n       110.30       101.65       8.65        31.07
ff_hot   a2p       112.00       103.30       8.70        30.55
=======  ========  ===========  ===========  ==========  ===========

Every margin meets the 60-degree rows both ways, and the difference, 7.1 to
10.5 degrees, is where it was. The phase margins moved by at most 1.7 degrees
(a2p at ff_hot) against the run above; which change moved them was
not looked into. The loop bench printed stage gain margins of 47.80 to 48.56 dB
(amplifier1) and 45.59 to 46.91 dB (amplifier2); the closed-loop gain margins
of single OTAs were not computed for this run.

Scratch runs
------------

Three scratch runs looked for the cause of the difference and of the phase lead
near crossover. Each was a copy of ``benches/loop_break.sp`` in build/, run by
``signoff sim`` on a scratch configuration that includes runs/loop_break.toml,
with ``--schematic -j 1``, on 2026-12-25 with the cells of commit 9ce87f7. Run 1
(tt) and run 3 (ss_cold) broke a1p and a2n as the bench does and added a 1 uF
capacitor to ground, one group at a time, on these nodes:

* input: the stage input (outp of the detector for a1p, op1 for a2n);
* cascode: vcas of the stage, the cascode gate that both OTAs of the stage share;
* load: the gates of amplifier2 for a1p, or the comparator's drain and source
  nodes for a2n;
* all three groups together.

Run 2 (tt) broke a1p in a copy of amplifier1 with two changes that could be
switched between sweeps. In the first, each Cf was driven from a controlled
copy of the output and an equal capacitor was placed from the output to a
controlled copy of the gate, whose gain was then set to zero. The gates see
the same feedback, while the feedforward current that a gate returns to the
output through Cf is removed. In the second, the cascode of the a1p OTA was
shorted from source to drain. Each run took 21 to 28 s of CPU.

=======================================  ========  ==========  ==========
Change, phase margin in degrees          a1p, tt   a2n, tt     a2n, ss_cold
=======================================  ========  ==========  ==========
none                                     112.9     107.5       107.2
input held                               104.2     98.1        97.0
cascode gate held                        110.8     103.3       103.3
load held                                103.9     109.2       108.9
all three held                           94.0      95.6        94.7
Cf feedforward removed                   111.5
Cf feedforward removed, all three held   93.9
cascode shorted                          121.9
cascode shorted, all three held          107.2
=======================================  ========  ==========  ==========

Cause of the difference
-----------------------

With the stage input held, the explicit break agrees with the loop bench, at
104.2 against 105.51 degrees for a1p and 98.1 against 98.12 degrees for a2n at
tt. At ss_cold, a2n reads 97.0 degrees with its input held against 97.00 from
the loop bench. The difference is therefore the stage input. The loop bench
takes the return ratio of a stage driven from an ideal source. In the receiver,
amplifier1 is driven from the detector's 80 kohm load and its capacitor, and
amplifier2 from the output of amplifier1, whose impedance rises toward the
crossover of amplifier1. Neither input is an AC ground near the crossovers of
7 to 14 MHz, and the real loop has 7 to 10 degrees more margin. The loop bench is the more pessimistic of
the two, so the rows judge the smaller figure.

Margins over 90 degrees
-----------------------

The phase lead near crossover comes from the stage's surroundings, not from the
OTA. Holding the stage input removes 8.7 degrees (a1p) and 9.4 degrees (a2n).
For a1p, holding the gates of amplifier2 removes 9.0 degrees, so the load
that the input of amplifier2 presents to op1 changes near the crossover of
a1p. The shared cascode gate vcas removes a further 2.1 degrees (a1p) and
4.2 degrees (a2n). The comparator input works the other way and costs a2n
1.7 degrees.

With all three held, a1p has 94.0 degrees. Its return ratio is then 19.8 dB at
low frequency, falls 3 dB by 0.71 MHz and crosses unity at 6.8 MHz, so the
dominant pole alone leaves 90 + atan(0.71/6.8) = 96 degrees, and the poles
above 100 MHz take the other 2 degrees. For a2n (16.6 dB, 1.5 MHz and 10 MHz)
the same sum gives 98.6 against 95.6 degrees. The margin that remains over 90
degrees is thus the low loop gain, which puts the crossover only seven to ten
times above the dominant pole.

Neither the feedforward through Cf nor the cascode makes the lead. Removing
the feedforward lowered the margin by 1.4 degrees with the surroundings in
place and by 0.1 degree with them held. Shorting the cascode lowered the
low-frequency return ratio from 19.7 to 10.2 dB and raised the dominant pole
to 3.6 MHz, so the margin rose to 121.9 degrees (107.2 degrees held).

CPU time
--------

=========================================  ====================
Run                                        ngspice CPU a corner
=========================================  ====================
loop_break, schematic, tt                  13.0 s
loop_break, schematic, ss_cold and ff_hot  11.9 s each
loop, schematic, tt                        5.0 s
loop, schematic, ss_cold and ff_hot        3.5 s and 4.2 s
=========================================  ====================

The times were read from the ngspice processes of the ``make loop-break`` run
above (user and system time, polled every 0.2 s, so up to 0.2 s may be
missed). The whole target, with ``make all`` up to date and the two post
scripts, took 38 s of wall time and 58 s of CPU.
