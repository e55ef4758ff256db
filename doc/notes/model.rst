Model
=====

model/receiver.sv is a real-number SystemVerilog model of the receiver, module
``receiver_model``. It runs in Icarus (``iverilog -g2012``) at a fixed step of
2 ns (STEP_NS), and every voltage in it is a deviation from rest, positive in
the direction of an RF step. Its ports are those of the receiver with the RF
input as a power in dBm and an envelope (rf_dbm, rf_on), and with power_on for
the supply. comparator_in brings out the comparator input less its idle level.
It prints at its start that it is the model and which parameter file it read.

Equations
---------

=====================  ======================================================================
Block                  Equation
=====================  ======================================================================
match                  gate amplitude Vg = match_gain sqrt(2 x 50 ohm x P)
detector               settled step D = detector_step_40 (Vg / Vg40)^n, with n from the steps
                       at -40 and -50 dBm (1.99 at every corner), plus inject_step while
                       test_en and inject are high; first-order pole at detector_pole_hz
stage k                y = G_k x - q_k, low-passed at the stage's low-pass corner, and
                       dq_k/dt = (Va / tau_k)(1 - exp(-y / Va)) with tau_k = 1/(2 pi f_hp,k)
noise                  Gaussian samples of a fixed seed through a first-order low-pass whose
                       band gives noise_rms_v at the density noise_density_v, added at the
                       comparator input
comparator             dout rises delay_rising_s after the input passes trip_rising_v, and
                       falls delay_falling_s after it passes below trip_falling_v
start-up               ready rises ready_delay_s after power_on; until then both stages are
                       held at rest and dout is low
=====================  ======================================================================

The stage law is linear for small y. Its exponential side grows without bound
far from rest, so one step never moves q by more than the output's own
deviation. The model has no output limit of the stages, so above about -36 dBm,
where amplifier1 leaves the range of the square wave that its Va was measured
on, its figures were not compared with the transistors.

Model bench
-----------

The model bench is the command bench ``model`` of signoff/trewur.toml, with the
cells spiral, match, core, bias and injector. ``python3 model/bench.py`` runs
model/parameters.py in $SIGNOFF_DIR, which runs the block testbenches below and
writes parameters.txt, then compiles model/bench_tb.sv around the model for each
case with the parameters of that corner. The testbench applies a list of timed
events from the rise of ready and writes the model's comparator input and dout
every 10 ns.

The rf_step deck of the block testbenches is the whole receiver, so its
comparator input is the transistor step against which the model is held. The
model runs the same RF (-50 dBm from 55 to 405 ns, -40 dBm from 755 to
1265 ns), and both steps are read over the same windows.

=========================  ===========================================================================
Figure                     Definition
=========================  ===========================================================================
step_error_db              20 log10 of the model's settled -40 dBm step over the transistors' (row
                           model_step), noise off
step_50dbm_*_mv            the same two steps at -50 dBm, printed
step_model_NNdbm_mv        settled step of the model 0.5 us after an RF edge at -55 to -30 dBm
ber_50dbm                  bit errors over 500 bits (1000 chips) of PRBS-7 at -50 dBm with noise,
                           each chip sampled 750 ns into it, a bit wrong when either chip is
                           (stretch row ber_stretch)
long_burst_margin_mv       lowest comparator input over every run of high chips of a 254-chip
                           -40 dBm burst, from 0.5 us into the run to its end, less trip_rising_v,
                           noise off (row long_burst, the project's own)
bit_errors_40dbm           bit errors of the same burst with noise, printed
=========================  ===========================================================================

Every burst starts 20 us after ready. The bench exits non-zero when a block
testbench, Icarus or a measure fails.

Long burst against the transistors
----------------------------------

``make model-compare`` runs the model bench at ff_hot for its parameters and the
nominal of the long-burst deck (runs/longburst.sp, the testmode testbench's
254-chip burst through the injector on the extracted core), then replays the
record's inject edges into the model in test mode with noise off and compares
the two comparator inputs, each less its own idle level
(runs/model_compare.py). The run of 2026-12-25 at commit d1fb423 gave:

===================================  ==============  ==============
Figure                               Extracted core  Model
===================================  ==============  ==============
first high chip, 0.75 to 0.95 us     105.5 mV        102.6 mV
lowest high level                    62.6 mV         63.6 mV
time of the lowest high level        86.6 us         108.1 us
mean of the burst's second half      30.2 mV         20.9 mV
===================================  ==============  ==============

Over the burst the two inputs differ by 8.1 mV rms and by 20.3 mV at most.

.. figure:: ../model_long_burst.png

   Comparator input over the 254-chip test-mode burst at ff_hot, extracted
   core and model.

The sag of the first 50 us follows the transistors, and the lowest high level,
which the rows long_burst and long_burst_test hold against the rising trip,
agrees within 1 mV. A linear model would have brought the burst's mean back to
idle. The stage law with the Va of the square wave settles 9 mV short of the
transistors' 30.2 mV, so late in the burst the model's high chips sit about
10 mV below the transistors' and its low chips about as far above them. The
Manchester burst holds runs of two equal chips, which the 1 us square wave of
the restore deck does not, and the stages' gain peak near 14 to 28 kHz is not
in the model's first-order high-pass (Stage gain and corners). Both errors lie
on the safe side for the rows, since they lower the model's late high level.

Parameters
----------

The real-number model of the receiver (model/receiver.sv) takes every block
figure from a parameter file, one ``name value`` pair a line in SI units, with
``#`` comments. ``python3 model/parameters.py OUTPUT`` writes that file from
inside a signoff command bench whose cells are spiral, match, core, bias and
injector. It runs the six block testbenches of benches/blocks one after the
other with ``ngspice -b`` in $SIGNOFF_DIR, one thread each, reads their records
and writes the figures at the corner's supply and temperature. Before a deck
runs, the script inserts after its title line an .include of $SIGNOFF_HEADER,
of $SIGNOFF_NETLIST and of the kit's standard cells, and a .param line for each
figure that the deck takes from an earlier one. The testbenches therefore
simulate the netlists that signoff simulates, the Magic extraction of the core
(build/pex/core.spice) with the match, bias, injector and spiral on their
schematics.

The script exits non-zero, and writes no file, when ngspice fails or prints an
error, when a record is missing or cannot be read, or when a figure cannot be
measured. Its first comment line names the command, the corner and the commit.
The comments after the figures give the check figures below and the CPU time of
each deck. model/parameters_tt.txt is the file that it wrote at tt in the run
below, and the logic testbench reads it.

Testbenches
-----------

The extracted core is one flat subcircuit, so no block can be driven on its
own. Every deck joins match, core, bias and injector as cells/receiver.spice
does, with the receiver's wire loads, kit buffers on test_en and inject and a
kit buffer as the load of dout. A block is read through the core's ports and
labelled nets (outp, xcore.outn, xcore.op1, xcore.on1, xcore.op2, xcore.on2).
Where no RF is needed, a current sunk from outp stands in for the signal
current of the detector device, in the direction of RF, as the injector's does.
The RF port is terminated in 50 ohm through the bondpad model and 50 fF as in
the receive bench, and every deck but ready starts from the operating point
hint of the other benches (timer charged, hold released).

============  ===============================================  ========================  ===========
Deck          Stimulus and analysis                            Parameters                CPU at tt
============  ===============================================  ========================  ===========
small_signal  .noise at op2 - on2 and at outp - outn from      match gain, detector      4.9 s
              10 kHz to 2 MHz, AC at 2.45 GHz from the port,   pole, stage gains and
              AC current into outp from 100 Hz to 1 GHz        corners, noise
rf_step       trapezoidal transient, -50 dBm from 50 ns to     detector steps, delays    70.0 s
              0.4 us, then -40 dBm from 0.75 to 1.26 us,
              to 2 us
trip          current into outp that ramps the comparator      idle level, trips         4.6 s
              input slowly up and down, stopped once dout
              has fallen
restore       square wave of current into outp, 1 us at the    restore constants         72.8 s
              -40 dBm step's current and 1 us at zero, 300 us
inject_step   test_en high, inject raised at 0.5 us            injected step             3.8 s
ready         supply and bench current ramped from zero over   ready delay               1.8 s
              10 us, stopped once ready has risen
============  ===============================================  ========================  ===========

The CPU times are the user and system time of each ngspice run at tt in the run
below, 158 s in all, against an aim of about 4 minutes. The two transients with
many edges take nine tenths of it. The rf_step deck holds -40 dBm for 0.5 us,
as the core_step bench does, so that its comparator step can be held against
that bench. The trip and restore decks sink the current of the -40 dBm step,
detector_step_40 over the detector's low-frequency resistance from small_signal
(56.6 kohm at tt), and the trip deck also takes the time constants of the two
high-pass corners.

Definitions
-----------

A step is positive in the direction of RF, so the detector steps are falls of
outp - outn and the comparator steps are rises of op2 - on2. Each level is a
time average over the record's own steps.

======================  ==============================================================
Parameter               Definition
======================  ==============================================================
match_gain              peak amplitude at rfg over the port amplitude (half the
                        generator's open-circuit voltage), AC at 2.45 GHz at the
                        operating point, the detector gate as the load
detector_step_40        fall of outp - outn over the last 0.15 us of -40 dBm, less its
                        idle level before the RF
detector_step_50        the same over the last 0.1 us of -50 dBm
detector_pole_hz        -3 dB frequency of outp - outn for the AC current into outp,
                        with amplifier1 and the wiring as its load
inject_step             fall of outp - outn from the 0.2 us before inject rises to
                        0.5 to 0.7 us after
amplifierN_gain         magnitude of (op1 - on1) / (outp - outn) and of
                        (op2 - on2) / (op1 - on1) at 300 kHz
amplifierN_highpass_hz  frequency below 300 kHz where that ratio falls to the gain
                        over the square root of 2
amplifierN_lowpass_hz   the same above 300 kHz
amplifierN_restore_v    Va of the stage law, solved from the settled mean and swing of
                        the square wave (Restore constant)
idle_v                  op2 - on2 over the first 2 us of the trip deck
trip_rising_v           op2 - on2 less idle_v where dout rises through half the supply
                        on the trip deck's ramp
trip_falling_v          the same where dout falls
delay_rising_s          from op2 - on2, less its idle level, rising through
                        trip_rising_v on the -40 dBm step of rf_step to dout rising
                        through half the supply
delay_falling_s         the same from trip_falling_v to dout falling, after the
                        -40 dBm RF ends
noise_rms_v             rms noise at op2 - on2 from .noise, 10 kHz to 2 MHz
noise_density_v         noise density at op2 - on2 at 100 kHz
ready_delay_s           from the supply's rise through 90% of vdd to ready rising
                        through half the supply
======================  ==============================================================

Stage gain and corners
~~~~~~~~~~~~~~~~~~~~~~

Neither stage is a first-order band-pass. Each has a gain peak at low
frequency. At tt amplifier1 peaks at 4.16 near 28 kHz and amplifier2 at 4.39
near 14 kHz, against 3.87 and 3.80 at 300 kHz, and both are flat within 1% from
200 to 500 kHz. The gain is read at 300 kHz, which is what
the -40 dBm step sees. In the rf_step records the settled step ratios are 3.870
and 3.810 at tt, 3.891 and 3.851 at ss_cold and 3.822 and 3.738 at ff_hot,
within 0.5% of the AC figures. The corners are taken against the gain at
300 kHz. The model's first-order high-pass has no such peak, so low-frequency
content such as the slow sag of a long burst meets up to 8% (amplifier1) and
16% (amplifier2) more gain on the transistors than in the model.

Static trips
~~~~~~~~~~~~

A linear current ramp slow enough for the static trip sags through the two
high-passes to well below the trips. The trip deck therefore sinks a current
that adds the first and second integrals that the high-passes take away, with
tau1 and tau2 from the measured corners, so that the comparator input would rise
at 0.5% of the -40 dBm step a microsecond to 0.6 of the step and fall back at the
same rate. The stacks are not linear, so the input slope over the microsecond
before each trip is read as a check. It was 0.81 and -0.56 mV/us at tt, 0.81
and -0.59 mV/us at ss_cold and 0.41 and -1.05 mV/us at ff_hot.

The comparator switches slowly near its trip, so a faster ramp reads the rising
trip higher and the falling trip lower. Scratch copies of the deck at tt, with
other rates and with plain triangles of current (20 and 40 us up and down), read
these trips, each with the input's slope over the microsecond before it:

==========================  ==================  ====================
Ramp                        Rising trip         Falling trip
==========================  ==================  ====================
compensated, 0.5% a us      44.39 mV, 0.87      37.11 mV, -0.60
compensated, 1% a us        45.28 mV, 1.87      36.47 mV, -1.24
compensated, 2% a us        46.59 mV, 3.85      35.12 mV, -3.06
plain, 40 us                45.94 mV, 2.76      33.03 mV, -6.97
plain, 20 us                48.48 mV, 7.43      31.12 mV, -11.55
==========================  ==================  ====================

Slopes are in mV/us. Both trips move with the slope to the power 2/3 within
0.1 mV, and a fit of that law gives static trips of 43.1 and 38.1 mV at tt, so
the deck reads the rising trip about 1.2 mV high and the falling trip about
1 mV low. The static-trip run of the design review (note on S1), whose 15 us RF
ramps moved the input at about 10 mV/us, read 49.5 and 30.3 mV, in line with
this table. The comparator
samples of the long-burst runs, on a 1 mV/us triangle, averaged 44.8 mV at tt,
37.4 mV at ff_hot and 51.3 mV at ss_cold against 44.3, 36.4 and 50.6 mV here.

Comparator delays
~~~~~~~~~~~~~~~~~

The delays are read on the -40 dBm step of rf_step, where the comparator input
is the chain's real response, and are timed from the static trips. The model
applies them after its own input passes the same trips.

Restore constant
~~~~~~~~~~~~~~~~

The model's stage law relaxes the stored charge at (Va/tau)(1 - exp(-y/Va)),
where y is the stage output less its rest level, positive in the direction of
RF. A 50% square wave of peak-to-peak swing S then settles at a mean
m = Va ln cosh(S / (2 Va)). The restore deck drives the square wave into outp
with the current of the -40 dBm step, and the script takes the mean over the
last ten periods and the swing as the mean of the second half of the high
chips less that of the low chips. It solves the law for Va, which takes the
sign of the mean and exists only while the mean lies within half the swing.

The operating point already carries half the current, so every stage starts at
the mean that a linear stage would keep, and only the shift of the stacks has to
settle. The run lasts 300 us with trapezoidal integration and steps of at most
10 ns. Copies of the ff_hot deck, run to 902 us with and without that
pre-bias, show that it changes nothing once settled and that 300 us is close:

===================================  ======================  ======================
Run at ff_hot                        amplifier1_restore_v    amplifier2_restore_v
===================================  ======================  ======================
the deck, 300 us                     -36.67 mV               40.18 mV
pre-biased, 902 us                   -37.26 mV               40.41 mV
from idle without pre-bias, 902 us   -37.29 mV               40.41 mV
===================================  ======================  ======================

At tt a 702 us scratch run with gear integration read amplifier2's Va 0.5% and
amplifier1's 3.5% away from its 300 us figure, since amplifier1's mean creeps on
with a time constant of a few hundred microseconds. Its mean is a DC level at
the input of amplifier2, which blocks it, so the comparator sees little of that
error. The steps matter too: at 192 us on a 200 us scratch run at tt,
amplifier2's Va read 37.52 mV with gear at 10 ns, 37.90 mV at 5 ns and
37.72 mV with trapezoidal integration at 10 ns.

Amplifier2's stack passes less current for the RF direction than a linear
resistor would, so its Va is positive. Amplifier1's output moves the other way
(op1 rises under RF where on2 falls), its Va comes out negative, and the model
must keep the sign. With amplifier2's Va at ff_hot, the law gives
a mean of 27.3 mV for the 104.6 mV step of the nominal long-burst run (Long-burst
margin, section Settled mean of a long burst), which measured 29.5 mV on a
Manchester burst through the injector.

Results
-------

Every figure below comes from the model bench at the three corners,
``signoff sim signoff/trewur.toml model --corner tt,ss_cold,ff_hot -j 3``, run
on 2026-12-25 from commit 4a67fe3 (the parameter files name c771293, which was
committed during the run and changed no circuit), with the comparator at its
present sizes. The earlier run of the first cut, at commit 3bf888a with the
earlier comparator, read the same figures within 1% except for the trips, the
delays (117 to 129 ns rising and 180 to 188 ns falling) and amplifier2's
low-pass corner (8.1 to 9.0 MHz), which the comparator's input and load move.

======================  ==============  ==============  ==============
Parameter               tt              ss_cold         ff_hot
======================  ==============  ==============  ==============
match_gain              4.176           4.231           3.892
detector_step_40        11.063 mV       12.406 mV       8.210 mV
detector_step_50        1.1209 mV       1.2547 mV       0.8319 mV
detector_pole_hz        3.598 MHz       3.128 MHz       4.187 MHz
inject_step             9.143 mV        12.247 mV       7.377 mV
amplifier1_gain         3.868           3.891           3.821
amplifier1_highpass_hz  3.674 kHz       4.629 kHz       2.499 kHz
amplifier1_lowpass_hz   4.640 MHz       4.195 MHz       5.034 MHz
amplifier1_restore_v    -34.25 mV       -32.22 mV       -36.66 mV
amplifier2_gain         3.798           3.847           3.721
amplifier2_highpass_hz  2.951 kHz       2.754 kHz       2.965 kHz
amplifier2_lowpass_hz   8.137 MHz       7.703 MHz       8.374 MHz
amplifier2_restore_v    37.06 mV        34.07 mV        39.95 mV
idle_v                  -2.6 uV         7.4 uV          0.7 uV
trip_rising_v           44.65 mV        50.57 mV        36.98 mV
trip_falling_v          36.44 mV        40.96 mV        30.80 mV
delay_rising_s          73.1 ns         74.1 ns         79.6 ns
delay_falling_s         104.0 ns        105.3 ns        101.0 ns
noise_rms_v             2.99 mV         2.96 mV         3.36 mV
noise_density_v         2.880 uV/rtHz   2.916 uV/rtHz   3.182 uV/rtHz
ready_delay_s           436.6 us        623.0 us        389.3 us
======================  ==============  ==============  ==============

The check figures of the run at commit 3bf888a hold the parameters against the
figures that the project already has (the present run reads its comparator step
and chain product within 0.1% of them):

=========================================  ============  ============  ============
Check                                      tt            ss_cold       ff_hot
=========================================  ============  ============  ============
comparator step at -40 dBm, rf_step        163.09 mV     185.88 mV     117.24 mV
detector_step_40 x both gains              162.55 mV     185.72 mV     116.73 mV
core_step step_mv                          162.68 mV     185.30 mV     116.83 mV
gate amplitude at -40 dBm                  13.21 mV      13.38 mV      12.31 mV
square-law exponent, -40 over -50 dBm      1.989         1.990         1.988
comparator step over noise_rms_v           54.5          62.7          34.9
inject_step over detector_step_40          -1.65 dB      -0.11 dB      -0.93 dB
noise at outp - outn, 10 kHz to 2 MHz      175 uV        171 uV        180 uV
outp at rest                               0.614 V       0.529 V       0.703 V
=========================================  ============  ============  ============

The product of the detector step and the two gains lies within 0.04 dB of the
comparator step in the same record and of the core_step bench. The core_step
figures at tt and ff_hot come from ``signoff sim signoff/core.toml core_step
--corner tt,ff_hot -j 1`` on 2026-12-25 at commit 4434618, whose cells are
those of the run above. The one at ss_cold is that of the crossing ss_cold_low,
which has the settings of ss_cold, in the rerun of the Crossings note. The
plan's 150 mV at tt and 108 mV at ff_hot are allocations of the first cut on the
schematic. The injected step over the RF step agrees with the inject bench
(-1.73, -0.36 and -0.80 dB in the README's results) to within 0.3 dB, although
that bench compares the steps at the comparator. The ready delays match within
1 us those that the Start-up hold section of the Baseband chain and bias note
gives for the startup bench's 10 us ramp.

Scratch runs
------------

The scratch runs named above were made on 2026-12-25. Those at tt ran copies of
the decks, completed with the header and cells of a signoff command bench at tt,
in plain ngspice with that bench's .spiceinit, while the decks were written on
top of commit 4434618, with the current of the -40 dBm step at 0.1953 uA and
tau1 and tau2 at 39.8 and 53 us. The trip slopes above were read with the
function of model/parameters.py. The ff_hot runs of the restore deck were copies of its completed deck from a
scratch run at ff_hot with the decks as committed in e11730a. None of these
copies is kept.

Design notes
------------

- The rf_step deck first sent -40 dBm and then -50 dBm. The chain's slow fall
  after the large step was still 2.6 mV above idle 0.4 us later, so the
  -50 dBm step read 16.3 mV on the transistors against 12.4 mV on the model,
  whose fall undershoots instead. The small step now comes first, from idle.
- The -40 dBm burst first ran to the end of the record, so the comparator's
  falling delay had no edge to time. With the burst ending 0.34 us before the
  end of the record, dout had not yet fallen at ss_cold, and the record now
  runs 0.74 us past the burst.
- The stage law's exponential side has no bound. At -30 dBm amplifier1 swings
  about 0.4 V, where one 2 ns step of the law moved the stored charge by more
  than the output's deviation. The model now limits each step to that
  deviation.
- Icarus 13 binds a string parameter of an instance only to a literal or to an
  untyped parameter, so the model's PARAMETERS and the model bench's file
  names are untyped parameters.
- A slow ramp through the chain cannot hold the comparator input above about
  52 mV at ff_hot. Amplifier1's stack restores large excursions of op1 faster
  than the ramp builds them, so the input sags back while the ramp current
  still grows. A trip deck whose ramp went to three times the step read
  52.5 mV at its peak, 133 us in, and less after. A comparator whose static
  trip lies above that cannot be read by the trip deck, and the model bench
  then stops with an error.
