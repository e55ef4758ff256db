Crossings
=========

The three sign-off corners move the MOS process, the passives, the supply and
the temperature together. The specification's ranges also allow the crossings
below, and each block's shortest bench is run there once, outside CI.
runs/crossings.toml holds them for the receiver and runs/crossings_core.toml for
the core alone. Note that ss_cold_low has the settings of ss_cold.

=============  ===  ========  ======  ===========
Crossing       MOS  Passives  vdd     Temperature
=============  ===  ========  ======  ===========
ss_cold_low    ss   wcs       1.08 V  0 C
ss_cold_high   ss   wcs       1.32 V  0 C
ff_hot_low     ff   bcs       1.08 V  70 C
ss_bcs         ss   bcs       1.08 V  0 C
ff_wcs         ff   wcs       1.32 V  70 C
=============  ===  ========  ======  ===========

In ss_bcs and ff_wcs the MIM capacitors and the MOS gate capacitance move the
same way.

Run
---

Every figure below comes from one run of ``make crossings`` on 2026-12-25 at
commit 9ce87f7, started at 14:48 UTC. The target runs these three commands,
each with the corners ss_cold_low, ss_cold_high, ff_hot_low, ss_bcs and ff_wcs:

* ``signoff sim runs/crossings.toml match loop inject --corner ... -j 2``
* ``signoff sim runs/crossings.toml trip --corner ... --samples 0 -j 2``
* ``signoff sim runs/crossings_core.toml core_step --corner ... -j 2``

The core is the Magic extraction of build/gds/core.gds, with the match, bias and
injector on their schematics, as in sign-off. The trip bench runs at the nominal
only. With ``--samples 0`` signoff leaves out the rows that ask for mismatch
samples, so it prints the trip figures without judging them, and they are held
to their rows' limits by hand below. The receive, testmode and startup benches
were not run at the crossings.

Results
-------

The limits are those of the rows named, from the receiver's limits and, for
core_snr, the core's. A figure with no row is printed only.

=========================  ================  ===========  ===========  ============  ==========  ======  ======
Figure                     Row               Limit        ss_cold_low  ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
=========================  ================  ===========  ===========  ============  ==========  ======  ======
match.s11_worst_db         s11_band          at most -8   -8.24        -8.23         -12.88      -10.98  -8.31
match.match_gain_db                                       12.41        12.41         11.81       12.66   11.54
loop.pm_first_deg          stability_first   at least 60  103.41       103.28        104.46      103.81  103.60
loop.pm_second_deg         stability_second  at least 60  99.65        99.51         103.25      101.85  100.22
loop.pm_first_outp_deg                                    103.41       103.28        104.46      103.81  103.60
loop.pm_first_outn_deg                                    104.81       104.65        105.89      105.31  104.92
loop.pm_second_outp_deg                                   99.71        99.57         103.25      102.18  100.22
loop.pm_second_outn_deg                                   99.65        99.51         103.42      101.85  100.56
loop.gm_first_db                                          51.89        51.23         51.94       51.81   51.41
loop.gm_second_db                                         51.99        51.46         51.61       52.15   51.08
inject.step_ratio_db       inject_step       -3 to 3      0.04         0.32          -0.98       -1.44   0.39
inject.inject_sign                                        1            1             1           1       1
inject.rf_step_mv                                         182.06       206.08        101.45      183.82  114.48
inject.inject_step_mv                                     182.88       213.89        90.62       155.78  119.72
trip.trip_over_noise       trip_noise        at least 3   26.52        25.15         17.35       26.51   18.03
trip.trip_over_half_step   trip_step         at most 1    0.906        0.846         1.071       0.837   1.114
trip.trip_mv                                              78.95        83.60         54.25       77.04   61.45
trip.half_step_mv                                         87.17        98.77         50.65       92.07   55.18
trip.noise_uv                                             2977         3324          3127        2906    3409
core_step.step_over_noise  core_snr          at least 6   58.55        59.42         32.39       63.35   32.37
core_step.step_mv                                         174.32       197.52        101.29      184.12  110.36
core_step.noise_uv                                        2977         3324          3127        2906    3409
=========================  ================  ===========  ===========  ============  ==========  ======  ======

An inject_sign of 1 means that the injected step has the sign of the RF step. The loop gain margins are the attenuation of the return
ratio at 1 GHz, where its phase has not yet reached -180 degrees, so they are
lower bounds (see Amplifier stability).

Every row that signoff judged was met: s11_band, stability_first,
stability_second and inject_step on the receiver, and core_snr on the core.
trip_noise holds at every crossing.

Rerun on the merged extraction
------------------------------

The benches now simulate Magic's extraction with the fingers merged back into
multi-finger devices (Layout note), and the amplifier layout was changed
after the run above. ``make crossings`` was run again on 2026-12-25 at commit
ce15e0d, started at 15:40 UTC, with the same commands.

=========================  ================  ===========  ===========  ============  ==========  ======  ======
Figure                     Row               Limit        ss_cold_low  ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
=========================  ================  ===========  ===========  ============  ==========  ======  ======
match.s11_worst_db         s11_band          at most -8   -9.63        -9.61         -10.68      -8.78   -9.76
match.match_gain_db                                       12.55        12.55         11.75       12.52   11.70
loop.pm_first_deg          stability_first   at least 60  103.56       103.44        104.30      103.85  103.62
loop.pm_second_deg         stability_second  at least 60  97.87        97.83         100.83      99.87   98.40
inject.step_ratio_db       inject_step       -3 to 3      -0.36        -0.08         -1.04       -1.36   -0.02
inject.inject_sign                                        1            1             1           1       1
trip.trip_over_noise       trip_noise        at least 3   27.09        25.75         17.65       26.97   18.37
trip.trip_over_half_step   trip_step         at most 1    0.867        0.811         1.054       0.831   1.066
trip.trip_mv                                              80.33        85.01         54.91       77.75   62.40
trip.half_step_mv                                         92.66        104.83        52.12       93.60   58.55
core_step.step_over_noise  core_snr          at least 6   62.49        63.50         33.50       64.93   34.46
core_step.step_mv                                         185.30       209.64        104.24      187.19  117.08
=========================  ================  ===========  ===========  ============  ==========  ======  ======

Every judged row holds at every crossing. trip_over_half_step still exceeds 1
at ff_hot_low and ff_wcs, and stays in signoff/pending as crossing_trip.

Rerun on the drawn receiver
---------------------------

The match, bias tree and injector are now drawn, the core's layout was repaired
(Layout note) and the comparator was resized after the run above (Attempts at
the trip finding, below). ``make crossings`` was run again on 2026-12-26 at
commit e0e6b38, started at 01:33 UTC, with the same commands. Every block but
the spiral is its Magic extraction with the fingers merged.

=========================  ================  ===========  ===========  ============  ==========  ======  ======
Figure                     Row               Limit        ss_cold_low  ss_cold_high  ff_hot_low  ss_bcs  ff_wcs
=========================  ================  ===========  ===========  ============  ==========  ======  ======
match.s11_worst_db         s11_band          at most -8   -9.64        -9.63         -10.61      -8.80   -9.90
match.match_gain_db                                       12.55        12.55         11.75       12.52   11.72
loop.pm_first_deg          stability_first   at least 60  101.31       101.21        101.74      101.05  101.55
loop.pm_second_deg         stability_second  at least 60  96.81        96.91         99.80       98.23   97.92
inject.step_ratio_db       inject_step       -3 to 3      -0.36        -0.09         -1.04       -1.36   -0.06
inject.inject_sign                                        1            1             1           1       1
inject.rf_step_mv                                         216.25       244.40        118.68      211.62  136.40
trip.trip_over_noise       trip_noise        at least 3   21.10        20.17         13.71       20.58   14.68
trip.trip_over_half_step   trip_step         at most 1    0.668        0.629         0.806       0.626   0.839
trip.trip_mv                                              69.69        74.22         48.33       67.32   55.50
trip.half_step_mv                                         104.30       117.95        59.93       107.54  66.14
trip.noise_uv                                             3302         3679          3525        3272    3781
core_step.step_over_noise  core_snr          at least 6   63.16        64.11         34.00       65.72   34.98
core_step.step_mv                                         208.58       235.87        119.86      215.07  132.27
=========================  ================  ===========  ===========  ============  ==========  ======  ======

Every judged row holds at every crossing, and trip_over_half_step now holds
its limit of 1 at all five, 0.81 and 0.84 at the fast, hot ones. The figures
moved for two reasons:

* The comparator's resizing lowered the trip on the bench's ramp, by 6.6 mV at
  ff_hot_low and 6.9 mV at ff_wcs against the run above (Attempts at the trip
  finding).
* Every step at the comparator rose by 12.5 to 15% against the run above, and
  the noise there by 11 to 13% against the first run, so the trip over noise
  fell while the step over noise rose by 1 to 2%. The cause
  is in the repaired amplifier layout: each gate bus gp of the PMOS halves now
  runs beside its stage's input bus, 0.8 um away over the height of the
  array, and extracts 19.1 and 19.2 fF (amplifier1) and 16.4 and 16.5 fF
  (amplifier2) to it, in parallel with the 150 and 73.5 fF of Cin. The NMOS
  gate busses take 3 to 5 fF. A scratch extraction with those four couplings
  deleted read core_step.step_mv 113.56 at ff_hot, against 134.34 on the full
  extraction and 116.54 on the schematic (below). The couplings are mirrored,
  so the pair table holds, and they are wiring, not MIM, so they move with the
  metal corners rather than with Cin. A static line between gp and the input
  bus would remove them; the amplifier layout was not changed in this run.

The S11 figures are within 0.15 dB of the run above. The phase margins fell
by 0.5 to 2.8 degrees and stay above 96 degrees; the cause was not looked
into.

The scratch runs were ``signoff sim`` of core_step at ff_hot on 2026-12-26 at
commit e0e6b38: on signoff/core.toml (134.34 mV, extracted), the same with
``--schematic`` (116.54 mV), and on a copy of signoff/core.toml whose extracted
core had the four couplings deleted (113.56 mV) or every coupling between a
gate bus and a stage input or output deleted (123.11 mV). The copies lay in
build/scratch and are not kept.

Each bench's wall time at the crossings in this run, from the netlist that
signoff wrote to the end of ngspice's log, with two runs at a time and up to
seven on the machine:

=========  ===========  ============  ==========  ======  ======  ===================
Bench      ss_cold_low  ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Budget
=========  ===========  ============  ==========  ======  ======  ===================
match      2 s          2 s           2 s         2 s     2 s     10 s a corner
loop       2 s          3 s           3 s         3 s     3 s     10 s a corner
inject     78 s         79 s          82 s        83 s    81 s    2 min a corner
trip       65 s         66 s          68 s        61 s    72 s    1.5 min a sample
core_step  32 s         33 s          35 s        36 s    33 s    2 min a corner
=========  ===========  ============  ==========  ======  ======  ===================

The whole target took 9 min 52 s of wall time, build included.

Findings
--------

Trip above half the step at the fast, hot crossings
   trip_over_half_step is 1.071 at ff_hot_low and 1.114 at ff_wcs, above the
   limit of 1 of the row trip_step. The row is judged at tt and ss_cold only,
   so no sign-off row fails, but the comparator misses the row's limit at
   these two crossings. dout still rises on the bench's ramp, at 0.54 and
   0.56 of the step.

S11 close to its limit at ss and wcs
   S11 is -8.24 dB at ss_cold_low and -8.23 dB at ss_cold_high, within the
   -8 dB limit by 0.24 dB. Since ss_cold_low is ss_cold, the sign-off corner
   reads the same on this extracted core. That is 1.8 dB short of the
   allocation of -10 dB at every corner (Trewur architecture, Signal, noise
   and power budget).

Trip at ss_cold close to half the step
   At ss_cold_low the nominal trip is 0.906 of half the step. The trip_step
   row holds all 30 mismatch samples at ss_cold to 1, which leaves about
   8 mV of the 87 mV half step for the spread of the comparator offset. The
   samples were not run here.

Cause of the trip finding
-------------------------

Two scratch runs (ff_hot_low and ff_wcs) looked for the cause. They used a copy
of the trip bench in build/ with no RF and a current drawn from the detector
output outp in its place, in the sense of RF, as a linear ramp. One ramp rose
15 to 17 times slower than the trip bench's, and one at 60 to 70% of its
rate. Both ran by ``signoff sim`` on a scratch configuration that includes
runs/crossings.toml (extracted core), on 2026-12-25 at commit bb58770, and took
9 s of CPU each. The trip is read with the function of scripts/trip.py, so it
is the differential input at the comparator, less its idle level, where dout
rises through half the supply.

=========================================  ==========  ==========
Trip                                       ff_hot_low  ff_wcs
=========================================  ==========  ==========
slow ramp, 0.0037 and 0.0045 mV/ns         37.02 mV    42.79 mV
faster ramp, 0.038 and 0.046 mV/ns         48.77 mV    56.96 mV
trip bench, 0.063 and 0.065 mV/ns          54.25 mV    61.44 mV
half the step, trip bench                  50.65 mV    55.18 mV
=========================================  ==========  ==========

The rates are those at the comparator input over the last 200 ns before dout
rises. Both faster readings exceed the slow one by what the input gains in
280 to 310 ns (11.8 mV at 0.038 mV/ns and 17.2 mV at 0.063 mV/ns at
ff_hot_low, 14.2 and 18.7 mV at ff_wcs). The same delay costs the slow ramp
about 1 mV, so the static trip is about 36 mV at ff_hot_low and 41.5 mV at
ff_wcs, 0.71 and 0.75 of half the step. The row is missed because dout rises
about 0.3 us after the input passes the static trip while the input keeps
ramping, and about a third of the trip that the bench reads is that delay. The static trip alone would
meet the row at both crossings.

The comment in benches/trip.sp expects the comparator delay to add little to
the trip. At the fast, hot crossings it adds 17 to 19 mV.

The proposed fix is to shorten the comparator's response to a small
overdrive, to under about 0.15 us, so that at the bench's 0.063 to 0.065 mV/ns
the delay adds under 10 mV and leaves room for the offset spread. The cells
were not changed here, and no fix was simulated. The current in the pair and
in the diode and cross-coupled loads sets how fast da and db move for a few mV
of overdrive, so a larger tail current, with the offset currents scaled to
keep the static trip, is the first candidate within the power row. The trip
bench must then be rerun at ff_hot_low and ff_wcs, and at tt and ss_cold with
its 30 samples.

CPU time
--------

The times are the user and system time of each ngspice process, polled every
0.2 s, so up to 0.2 s may be missed. Other simulations shared the 8-core
machine during the run, with a load average near 8, so the times may read
high.

=========  ===========  ============  ==========  ======  ======  ===================
Bench      ss_cold_low  ss_cold_high  ff_hot_low  ss_bcs  ff_wcs  Budget
=========  ===========  ============  ==========  ======  ======  ===================
match      2.1 s        2.6 s         3.1 s       2.6 s   3.0 s   10 s a corner
loop       8.3 s        7.3 s         7.8 s       3.9 s   4.5 s   10 s a corner
inject     143 s        158 s         167 s       173 s   171 s   2 min a corner
trip       138 s        140 s         152 s       147 s   168 s   1.5 min a sample
core_step  75 s         81 s          75 s        77 s    80 s    2 min a corner
=========  ===========  ============  ==========  ======  ======  ===================

inject takes 2.4 to 2.9 min and trip 2.3 to 2.8 min at the crossings, over
their budgets. The whole target took 19 min 45 s of wall time and 33 min 27 s
of CPU.

Attempts at the trip finding
----------------------------

The attempts were made on the schematic, which the benches simulate with
``--schematic`` (cells/core.spice with its four blocks). With the comparator of
commit b463fe1 the trip bench reads trip_over_half_step 1.015 at ff_hot_low and
1.015 at ff_wcs on the schematic, lower than on the extraction but still above
the limit of 1.

Screen
~~~~~~

Each candidate was screened first by a scratch command bench under build/ that
simulates the comparator alone, biased by the bias schematic, with 15 fF and a
kit buffer on dout. inp is held at the idle level of op2 (0.781 V at
ff_hot_low and 1.021 V at ff_wcs, read from the trip bench, 0.84 V at tt and
0.67 V at ss_cold) and inn falls from that level. The ramp trip is read with
inn falling at 0.064 mV/ns, the trip bench's rate at these crossings, and the
static trip at 0.0032 mV/ns. The falling trip is read as inn rises back at
0.0032 mV/ns from 120 mV below inp. The current is the comparator's own supply
current at idle. For the comparator of commit b463fe1 the screen reads the trip
bench's trip to within 0.1 mV at ff_hot_low and 1.4 mV low at ff_wcs, in about
7 s of wall time for both corners.

Cause
~~~~~

At idle at ff_hot_low, da rests 57 mV below vdd. xm4 works in triode and
supplies the whole current of the inp side, and the diode xm3 carries under
1 nA. Once the input passes the static trip, da is discharged only by the small
excess of the inp-side current over what xm4 can supply. It must fall about
0.2 V before xm3 and xm5 conduct and the loop regenerates. The delay therefore
grows with the gate capacitance on da and db and shrinks with the current in
the pair and its loads, while the ratio of the cross-coupled devices to the
diodes moves it little. The screen at ff_hot_low bears this out.

===================================================  ==========  ===========  =======
Variant of the comparator of commit b463fe1          Ramp trip   Static trip  Current
===================================================  ==========  ===========  =======
unchanged                                            52.72 mV    36.22 mV     1.51 uA
output devices at w=1u l=1u                          50.20 mV    35.80 mV     1.52 uA
loads and output devices at w=1u l=1u                43.82 mV    34.29 mV     1.52 uA
cross-coupled devices 1.05 times the diodes          49.47 mV    34.04 mV     1.51 uA
cross-coupled devices 1.3 times the diodes           57.96 mV    41.56 mV     1.51 uA
offset currents and tail doubled, resistors halved   50.49 mV    37.82 mV     3.34 uA
2 pF between sa and sb                               49.47 mV    36.41 mV     1.51 uA
===================================================  ==========  ===========  =======

Smaller loads cost matching. With the loads and the output devices at a
quarter of their gate area (w=2u l=0.5u) the sigma of the static trip over 30
seeds at tt rose from 2.62 to 4.88 mV, above the 4 mV of the budget, so the
load devices set most of the spread. The output devices do not move the trip,
and with them alone at a quarter of their area the sigma stayed at 2.62 mV.

Attempt 1, twice the current and smaller gates on da and db
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output devices xm7 to xm10 were made w=1u l=1u, a quarter of their gate
area. The tail xmt (w=10u) and the tree share of the offset current xmx
(w=5u) were doubled, and xrr was halved to l=77.5u, which doubles the
gate-voltage share. The source resistors were shortened to l=20.75u, about
half, so that the static trip stays where it was. The loads keep their gate
area at twice the W/L (diodes w=2.8u l=1.4u), so that they stay in weak
inversion at the doubled current, and the sigma of the static trip holds.

A first sizing with the cross-coupled devices at 1.15 times the diodes and
source resistors of l=21u (commit 06e9411) read trip_over_half_step 0.877 at
ff_hot_low and 0.889 at ff_wcs, but the screen put its static hysteresis 1.1
to 1.4 mV below that of the earlier comparator. The cross-coupled devices were
then widened to 1.165 times the diodes (w=3.26u, commit 3b06a15), which holds
both static trips within 0.4 mV of the earlier comparator at all four corners.
The figures below are those of commit 3b06a15 against commit b463fe1, all on
the schematic and on the nominal sample.

=========================  =======  ==========  ========  ========  ========
Figure                     Commit   ff_hot_low  ff_wcs    tt        ss_cold
=========================  =======  ==========  ========  ========  ========
trip.trip_over_half_step   b463fe1  1.015       1.015     0.833     0.814
trip.trip_over_half_step   3b06a15  0.875       0.890     0.712     0.694
trip.trip_mv               b463fe1  52.69       60.22     68.53     77.03
trip.trip_mv               3b06a15  45.41       52.81     58.62     65.65
trip.half_step_mv          3b06a15  51.89       59.35     82.28     94.60
trip.trip_over_noise       b463fe1  16.36       17.13     22.17     25.05
trip.trip_over_noise       3b06a15  14.11       15.03     18.98     21.36
ramp trip, screen (mV)     b463fe1  52.72       58.78     62.30     68.62
ramp trip, screen (mV)     3b06a15  46.27       52.49     55.96     61.78
static trip, screen (mV)   b463fe1  36.22       41.33     45.83     52.06
static trip, screen (mV)   3b06a15  35.92       41.59     45.83     51.81
falling trip, screen (mV)  b463fe1  27.26       31.51     35.13     39.99
falling trip, screen (mV)  3b06a15  27.24       31.78     34.98     39.57
current, screen (uA)       b463fe1  1.51        1.58      1.56      1.44
current, screen (uA)       3b06a15  2.82        2.97      2.93      2.70
receive.pwd_pct            b463fe1                        11.54     12.95
receive.pwd_pct            3b06a15                        8.63      8.85
receive.first_edge_ns      b463fe1                        137.9     143.4
receive.first_edge_ns      3b06a15                        102.1     107.1
receive.power_uw           b463fe1                        28.75     22.23
receive.power_uw           3b06a15                        30.30     23.52
=========================  =======  ==========  ========  ========  ========

The half step is the same within 0.01 mV for both comparators. On the screen
the comparator now adds 10.4 and 10.9 mV to the static trip at ff_hot_low and
ff_wcs, against 16.5 and 17.5 mV before. receive.chip_errors is 0 at both
corners, and receive.step_over_noise is 47.98 at tt and 53.08 at ss_cold,
against 47.96 and 53.05 before. Over 30 seeds the screen puts the sigma of the
static trip at 2.73 mV at tt and 2.78 mV at ss_cold, against 2.62 and 2.67 mV
before. The comparator draws about 1.4 uA more, which raises the receive power
at tt from 28.75 to 30.30 uW on the schematic, under the 70 uW of the power row
and the 35 uW of its stretch row.

trip_over_half_step thus meets its limit of 1 at ff_hot_low and ff_wcs on the
schematic, and no other attempt was made. The trip rows at tt and ss_cold were
run on the nominal sample only, not over their 30 seeds, and the inject,
testmode, startup and model benches were not run on the new comparator in
these runs.

The drawn comparator then followed the new sizes (Layout note). On its
extraction the trip bench read trip_over_half_step 0.905 at ff_hot_low (trip
47.19 mV, half step 52.12 mV) and 0.930 at ff_wcs (54.44 mV against 58.55 mV),
``signoff sim runs/crossings.toml trip --corner ff_hot_low,ff_wcs --samples 0
-j 2`` at commit 6765b7f, 2026-12-25 21:16 UTC. The finding is closed, and the
sign-off rows at tt and ss_cold come from the CI run in the README.

Runs
~~~~

Every run below was made on 2026-12-25 by ``signoff sim`` with
``--schematic``.

=======  =========  ==============================================  ==================
Commit   Start UTC  Command                                         Corners
=======  =========  ==============================================  ==================
b463fe1  19:43      ``runs/crossings.toml trip --samples 0 -j 2``   ff_hot_low, ff_wcs
06e9411  20:07      ``runs/crossings.toml trip --samples 0 -j 2``   ff_hot_low, ff_wcs
3b06a15  20:41      ``runs/crossings.toml trip --samples 0 -j 1``   ff_hot_low, ff_wcs
3b06a15  20:43      ``signoff/trewur.toml trip --samples 0 -j 1``   tt, ss_cold
3b06a15  20:46      ``signoff/trewur.toml receive -j 2``            ss_cold, tt
=======  =========  ==============================================  ==================

The figures of commit b463fe1 at tt and ss_cold come from the same trip and
receive benches on a scratch configuration that includes runs/crossings.toml
and gives the core a scratch schematic with the comparator of commit b463fe1.
They were run at commit 06e9411, whose other cells are those of commit b463fe1,
the trip bench at 20:20 and the receive bench at 20:10 (ss_cold) and 20:36
(tt). The screen ran from 19:50 to 21:01 on scratch configurations that include
runs/crossings.toml, with each candidate as a scratch copy of the comparator,
and its mismatch runs used ``--samples 30 -j 2``.
