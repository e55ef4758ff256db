Baseband chain and bias
=======================

The detector output is amplified by two AC-coupled capacitive-feedback stages,
amplifier1 and amplifier2, with a nominal gain of 4 each. The comparator turns
the resulting step into dout. One bias block, fed by the 1 uA bench current,
biases every block of the receiver.

Amplifiers
----------

Each stage is a pseudo-differential pair of current-reuse inverter OTAs. The
input capacitance is split between the NMOS and the PMOS gate, and each gate has
its own feedback capacitor, so both devices carry signal. The NMOS is the 4-unit
device of the bias interface (w=20u l=1u ng=4). Its gate is held at vbn through
an NMOS gate resistor. The DC loop closes on the PMOS gate through a PMOS
feedback resistor, so the output rests one PMOS source-gate voltage below vdd
(about 0.84 V at tt and 0.67 V at ss_cold).

A cascode (w=20u l=0.5u ng=4) is placed above the OTA NMOS. It keeps the NMOS
drain near 0.2 V, close to the drain voltage of the vbn diode, so the OTA current
follows the tree. It also raises the open-loop gain.

Both gate resistors are stacks of four long MOS devices in weak inversion. The
conductance of such a stack is a fixed fraction of I/Vt of a wide replica that
carries a tree current at the same gate-source voltage, so the high-pass corner
holds over process and temperature, and the MIM corner moves it the opposite
way to Vt at both extreme corners. The NMOS resistors have their gates on vbr,
whose replica sits in the bias block on vbn1. The PMOS resistors are referenced
to the output level, which the tree cannot reach, so each stage has a local
branch of about 30 nA (xmx, xmr, xms) that copies the output level and sets the
gate voltage vrp. The same branch feeds the cascode gate.

The capacitor ratios are set a little above 4 to make up for the finite loop
gain.

Far from rest the gate resistors pass only tens of pA, which is too little to
recover a gate that the supply ramp has pushed off bias. Each stage therefore
has a start-up hold. The node hold starts at vdd through a 100 um2 PMOS gate
capacitor and is run down by a few nA from a narrow device on vbn. While hold is
high, short switches tie each NMOS gate to vbn and each PMOS gate to its output,
so the OTA sits at its own rest level whatever the detector and the other stage
do. The switches open about 90 us (amplifier1) and 120 us (amplifier2) after the
ramp at tt, and a latch device then holds hold at vss, so the switches are off by
their full gate-source voltage at rest. Their leakage at ff_hot raises the
high-pass of amplifier2 by about 6%.

==================  ====================  ====================
Item                amplifier1            amplifier2
==================  ====================  ====================
OTA current         2 x 1.5 uA            2 x 1.0 uA
PMOS                w=15u l=1u ng=3       w=10u l=1u ng=2
Cin per gate        4 x 38.3 fF           4 x 18.9 fF
Cf per gate         36.4 fF               17.1 fF
Cin/Cf              4.214                 4.438
Gate resistors      4 x w=1u l=18u        4 x w=1u l=28u
Polarity            outp = -4 inp         outp = -4 inn
==================  ====================  ====================

Comparator
----------

An NMOS pair, two units on each side in a common-centroid row, drives diode
loads (w=2.8u l=1.4u) with cross-coupled PMOS devices 1.165 times their width,
which give the hysteresis. Each side has an rppd source resistor to the tail. An offset
current leaves the inn side through its source resistor only, so inp must sit
that resistor's drop above inn before the pair balances. The offset current has
two shares: one mirrored from the tree, and one set by a gate voltage across a
long rppd, which falls with temperature and at the fast corner as the detector
step does. The trip is thus above the idle baseline and follows the step, and
at idle the comparator has only one stable state, which gives it a defined
start. A push-pull output from the two diode nodes swings rail to rail into the
kit buffer.

The first comparator set its offset by a 3 to 1 pair, nVt ln 3, which rises
with temperature while the step falls as 1/T^2, and met the high level of a long
burst at ff_hot (case E1 of the design review). With the present offset the
rising trip of a comparator sample at ff_hot averaged 37.4 mV with a sigma of
2.73 mV over 28 seeds (Long bursts note). One nominal sample at tt read a static
rising trip of 49.5 mV and a falling trip of 30.3 mV on 15 us ramps, against
71.3 mV on the trip bench's 1.5 us ramp (design review, note on S1). The
model's trip testbench, whose input moves at under 1 mV/us, reads 44.3 and
37.2 mV at tt, 50.6 and 41.9 mV at ss_cold and 36.4 and 31.2 mV at ff_hot on
the nominal (Model parameters note).

At the fast, hot crossings the trip bench read the trip above half the step,
because dout rose about 0.3 us after the input passed the static trip while the
bench's ramp kept rising. At idle the off diode node sits about 57 mV below vdd,
and a few mV of overdrive had to pull it down about 0.2 V before the loop
regenerated. The tail and the tree share of the offset were doubled (tail
w=10u l=4u, 2.9 uA for the whole comparator at tt), the gate-voltage share
doubled with it (xrr l=77.5u), the source resistors shortened to l=20.75u to
keep the static trips, the loads kept their area at twice the W/L, and the
output devices shrunk to w=1u l=1u. The static trips moved by under 0.4 mV,
and the trip bench now reads 0.905 and 0.930 of half the step at ff_hot_low and
ff_wcs on the extracted core (Crossings note, Attempt 1).

Bias
----

The bench current enters a 2-unit NMOS diode (w=10u l=1u ng=2). A PMOS mirror
returns 0.25 uA into the same node, so the diode carries 1.25 uA and its gate is
vbg as the interface defines it. The gate is closed through a small rppd only
because iref and vbg are separate ports. Two stacked units on vbg sink the PMOS
mirror reference, which keeps the sink's drain voltage off its current.

=======  ===========================================================  ===========
Output   Definition                                                   Consumers
=======  ===========================================================  ===========
vbg      2-unit NMOS diode at 1.25 uA                                 match, detector
vbn1     1-unit NMOS diode at 0.375 uA (4 units at 1.5 uA)            amplifier1
vbn2     1-unit NMOS diode at 0.25 uA (4 units at 1.0 uA)             amplifier2
vbr      vbn1 plus a w=40u l=1u ng=8 NMOS diode at about 14 nA        amplifiers
vbc      NMOS diode w=5u l=4u at 0.25 uA, tail is w=10u l=4u            comparator
vbi      1-unit NMOS diode at 0.25 uA with test_en high, else vss     injector
=======  ===========================================================  ===========

The bias block draws 2.46 uA with iref at tt in receive mode (plain ngspice
operating point, scratch deck). In test mode vbi carries 0.245 uA at tt, 0.206 uA
at ss_cold and 0.294 uA at ff_hot.

Start-up hold
-------------

The bias block holds both amplifiers at rest until the supply and the tree are
up. good is high only while the tree current flows and the supply is above
about 0.95 V, a level set by the tree current through a long rppd (xrly), so
that the resistor and tree corners cancel most of the threshold spread of
xmgc. While good is low, bad discharges the timer, a MIM of
45 x 45 um. Once good is high, a few nA from the tree charge it, and the hold
inverter releases the hold when the timer passes its threshold. Either condition
dropping out restarts the timer. ready is the released hold as a logic level,
and the controller starts its 32-chip wait only once ready is high.

The level is set mostly by xmgc, a long, narrow PMOS at a high current density
near the point where its vsg moves least with temperature. A DC sweep of the
supply on the bias block alone over 30 seeds put the level between 0.874 and
0.997 V at tt, 0.881 and 1.003 V at ss_cold and 0.898 and 1.020 V at ff_hot
(sigma 31 mV), above the 0.8 V of the startup bench's dip and below the 1.08 V
of the lowest supply (scratch sweeps by signoff sim, 2026-12-25, at the cells of
commit 92c16e9).

The startup bench runs five power-ups, each from zero. For a 10 us ramp ready
rose 436 us after the supply passed 0.95 V with the bench current present at
tt, 623 us at ss_cold and 389 us at ff_hot, and after a 1 ms ramp it rose 77 to
423 us after the ramp's end, so the hold covers every ramp of the bench. settle_us
was 439.8 us at tt, 627.0 us at ss_cold and 445.4 us at ff_hot on the extracted
core (`signoff sim signoff/trewur.toml startup --corner tt,ss_cold,ff_hot`,
2026-12-25, commit 92c16e9).

A transient that reset the circuit between the five cases stopped on a collapsed
time step where the supply came back from the dip at tt. Each case alone ran
through. The bench sets trtol=1, which keeps the steps short there.

Results
-------

The stage figures below come from the block testbenches of the model (Model
parameters note), on the extracted core with the match, bias and injector on
their schematics, in the run of 2026-12-25 at commit 3bf888a (``signoff sim
build/scratch/blocks.toml blocks --corner tt,ss_cold,ff_hot -j 3``, a scratch
configuration that includes signoff/trewur.toml and adds the command bench of
model/parameters.py). A current at the detector output drives the chain, each
gain is the ratio of a stage's differential output to its differential input at
300 kHz, and each corner is where that ratio has fallen by 3 dB.

=========================  ==========  ==========  ==========
Figure                     tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========
amplifier1 gain, 300 kHz   3.868       3.891       3.821
amplifier2 gain, 300 kHz   3.799       3.847       3.722
amplifier1 high-pass       3.67 kHz    4.63 kHz    2.50 kHz
amplifier2 high-pass       2.95 kHz    2.75 kHz    2.96 kHz
amplifier1 low-pass        4.63 MHz    4.19 MHz    5.03 MHz
amplifier2 low-pass        8.65 MHz    8.11 MHz    9.02 MHz
=========================  ==========  ==========  ==========

Both stages also peak at low frequency, amplifier1 at 4.16 near 28 kHz and
amplifier2 at 4.39 near 14 kHz at tt (Model parameters note, Stage gain and
corners).

The rest of this section is on the schematic, from the first cut before the core
was drawn and before the comparator, the hold and the layout were changed. A
stage deck of that cut, which was not kept, read gains at 100 kHz of 3.92 and
3.86, high-pass corners of 4.34 and 4.03 kHz and bandwidths of 5.43 and
6.36 MHz at tt, with OTA currents of 1.44 and 1.02 uA at tt, 1.21 and 0.83 uA at
ss_cold and 1.76 and 1.28 uA at ff_hot. No committed bench measures the OTA
currents. The figures on the extracted core are in the README's results table,
the design review and the Model parameters note.

The loop bench gives the phase margins below (signoff sim loop at each corner,
run of 2026-12-25). The trip bench gives the trip figures (signoff sim trip
--corner tt --samples 2, run of 2026-12-25).

=======================  ==========  ==========  ==========
Figure                   tt          ss_cold     ff_hot
=======================  ==========  ==========  ==========
pm_first_deg             105.85      105.79      106.33
pm_second_deg            100.92      99.56       103.42
trip_mv                  68.9, 72.2  not run     not run
half_step_mv             78.0, 78.1  not run     not run
noise_uv                 3110, 3117  not run     not run
trip_over_noise          22.1, 23.2  not run     not run
trip_over_half_step      0.88, 0.93  not run     not run
=======================  ==========  ==========  ==========

The startup bench gives the settling times below (signoff sim
signoff/trewur.toml startup --corner CORNER -j 1). The high-pass and gain rows
come from an AC run on the loop bench netlist of the first cut (op1 over outp,
on2 over op1), which was not kept. The block testbenches give the present
figures in the first table of this section.

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
settle_us without the hold     no value    not run     not run
settle_us with the hold        116         17.0        34.8
amplifier1 high-pass, without  3.96 kHz    5.07 kHz    2.59 kHz
amplifier1 high-pass, with     3.96 kHz    5.07 kHz    2.65 kHz
amplifier2 high-pass, without  3.16 kHz    2.98 kHz    3.21 kHz
amplifier2 high-pass, with     3.16 kHz    2.98 kHz    3.39 kHz
amplifier1 gain, with          3.92        3.99        3.83
amplifier2 gain, with          3.86        3.91        3.76
=============================  ==========  ==========  ==========

With the hold the loop bench gives 105.83 and 100.93 deg at tt, and the trip
bench (two samples at tt) gives trip_over_noise of 22.5 and 25.1 and
trip_over_half_step of 0.89 and 0.99. The hold adds 18 devices ahead of the
comparator in the netlist, so each sample draws a different comparator
mismatch than before. The trip of sample 2 moved from 72.2 to 77.3 mV.

Loop bench
----------

The loops of both stages are internal to their cells, so they are not broken.
A small AC current is injected at the detector output outp, and the bench writes
the node voltages of outp, op1 and on2. By the asymptotic-gain model the gain of
a stage is G = (G_ideal T + G_direct)/(1 + T), where G_ideal is minus the
capacitor ratio and G_direct is the capacitive feedthrough. scripts/loop.py
reads G_direct at 10 GHz, where T is far below one, solves for the return ratio
T and takes the phase margin where its magnitude falls through one. It fails when
the gain has not flattened over the top decade of the sweep. The return ratio is
that of the whole OTA transconductance with the stage input held by an ideal
source. The cross-check against an explicit double-injection break is in the
Amplifier stability note.

Design failures met
-------------------

vbg left floating
   The first bias block generated vbg on the iref diode but did not connect it
   to the vbg port, and the mirrors ran from an undefined gate. The diode gate is
   now vbg, closed to iref through a small rppd.

OTA current 1.7 times the tree
   At 0.8 V drain, the l=1u OTA NMOS drew 1.7 times the density of the vbn diode,
   and the ratio moved with corner. The cascode holds the drain near the diode's
   voltage.

Low loop gain
   Without the cascode the stage gains were 3.1 and 2.8 at 100 kHz. With it they
   are 3.8 and 3.6 for a ratio of 4, and the ratios were raised to 4.21 and 4.44.

Mirror reference with narrow and short devices
   A 2 um sink at 0.8 V drain moved the whole tree by plus or minus 20% over
   corners. The sink is now two stacked 5 um units.

High-pass corner too high and spread
   With gate resistors of 2 x l=10u the corners were 7.6 and 5.3 kHz at tt.
   Longer stacks center them. amplifier1 still spreads from 2.74 to 5.62 kHz,
   because its output-level replica (xmx) is an l=10u device against the l=1u
   OTA PMOS, and the offset between the two moves with process.

Trip above half the step
   See Comparator.

Start-up of about 4 ms
   During the supply ramp the detector output rises to 0.61 V and kicks the
   amplifier1 NMOS gates through Cin to 0.34 to 0.47 V against vbn1 at 0.185 V.
   The NMOS gate resistor then runs in saturation at about 26 pA, so op1 sat at
   0.04 V for about 1 ms and reached its rest only at 3 to 4 ms, and amplifier2
   followed. The startup bench gave no value at tt (op2 was 0.40 V at the end of
   the 1.5 ms run). Clamps that conduct only far from rest do not help, because
   a diode-connected clamp with low enough leakage at ff_hot is still off at
   ss_cold, and below about 0.1 V of error the stage still slews through the gate
   resistors. The start-up hold described under Amplifiers holds both stages at
   rest until the bias and the detector have settled. Its first timer was a gate
   capacitor charged by the ramp itself, which never rose on a 1 ms ramp. The
   hold now comes from the bias block (Start-up hold).

Start-up level above the lowest supply
   The first level detector took 0.7 V of its level from the tree current in
   rppd and the rest from the vsg of a short PMOS. Its level spread with sigma
   50 mV, from 0.87 to 1.09 V at ss_cold over 30 seeds, and in the first
   30-sample trip run at ss_cold the hold never released in 5 samples, whose
   chain then read no step. A long, narrow PMOS near its zero temperature
   coefficient now sets most of the level, with a longer mirror and a quarter
   of the drop across rppd, and the level stays within 0.87 to 1.02 V.

Noise record empty
   A .save line before .noise leaves .noise nothing to store. The trip bench
   saves its vectors with the save command after the noise analysis.

Open items
----------

- amplifier1's low-pass corner is 4.63 MHz at tt, 4.19 MHz at ss_cold and
  5.03 MHz at ff_hot on the extracted core, below 6 MHz (block testbenches of
  the model, first table of Results).
- The comparator switches slowly near its trip. On the model's trip testbench
  the nominal reads a rising trip of 44.3 mV at tt and 36.4 mV at ff_hot with
  its input rising at under 1 mV/us, and 48.5 mV at tt on a ramp of 7.4 mV/us
  (Model parameters note, Static trips). On a scratch ramp of the comparator
  alone, a tail three times wider changed the trip by under 2 mV. The trip
  bench's ramp therefore reads the trip 15 to 20 mV above the static trip
  (crossings note, static trip below).
- The OTA currents follow the tree only within plus or minus 20% over corners.

CPU time
--------

The CPU time of every bench on the extracted core is in the design review.
