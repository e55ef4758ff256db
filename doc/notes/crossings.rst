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
multi-finger devices (Core layout note), and the amplifier layout was changed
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
