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
detector               settled step D = detector_coefficient x Vg^detector_exponent, plus
                       inject_step while test_en and inject are high, and the noise below;
                       first-order pole at detector_pole_hz
stage k                y = G_k x - q_k, low-passed at the stage's low-pass corner and held at
                       or below amplifierN_limit_v, and
                       dq_k/dt = (Va / tau_k)(1 - exp(-y / Va)) with tau_k = 1/(2 pi f_hp,k)
noise                  white Gaussian samples of a fixed seed added to the detector drive,
                       sized so that the model's own chain gives noise_density_v at 300 kHz
                       at the comparator input
comparator             dout rises delay_rising_s after the input passes trip_rising_v, and
                       falls delay_falling_s after it passes below trip_falling_v
start-up               ready rises ready_delay_s after power_on; until then both stages are
                       held at rest and dout is low
=====================  ======================================================================

The stage law is linear for small y. Its exponential side grows without bound
far from rest, so one step never moves q by more than the output's own
deviation. Each stage output is limited in the direction of RF only. The noise
passes the detector pole and both stages, so its band is the one that the
model's chain passes, and the model reads noise_rms_v only to print it at its
start.

Amplifier1's Va is negative, so its law grows exponentially in the direction of
RF. At -35 dBm its output reaches about 135 mV, six times the half swing of
the square wave that Va was measured on, and the law pulls it back within a few
hundred nanoseconds. In the tt run of Results the model's step at -35 dBm
peaks at 556 mV 350 ns after the RF edge and falls to 545 mV over the next
200 ns, where the transistors' still rises to 574 mV. Figures of the model
above -35 dBm were not compared with the transistors, and its 713 mV at -30 dBm
lies below the limit of amplifier2 for that reason.

Model bench
-----------

The model bench is the command bench ``model`` of signoff/trewur.toml, with the
cells spiral, match, core, bias and injector. ``python3 model/bench.py`` runs
model/parameters.py in $SIGNOFF_DIR, which runs the block testbenches of
Calibration and writes parameters.txt. It then runs the compare deck
(benches/blocks/compare_step.sp) and compiles model/bench_tb.sv around the
model for each case with the parameters of that corner. The testbench applies a
list of timed events from the rise of ready and writes the model's comparator
input and dout every 10 ns.

The compare deck is the whole receiver, driven through the port from rest with
an RF edge from 50 to 60 ns and held to 0.55 us, in one run at each of -45, -40
and -35 dBm. No parameter is read from it. The model runs the same RF from
55 ns, and each step is the mean comparator input over the last 0.15 us less
its mean before the RF. Every parameter comes from a block, so a slip in any
block moves step_error_db. On the recorded case of tests/test_model_slip.py
(the compare deck's -40 dBm record at tt and that run's parameters), half the
match gain moves it by -11.95 dB, as the detector's exponent of 1.99 makes it,
and an exponent of 1 in place of 1.99 moves it by +10.6 dB, where the limit of
amplifier2 stops the step.

===========================  ===========================================================================
Figure                       Definition
===========================  ===========================================================================
step_error_db                20 log10 of the model's settled -40 dBm step over the compare deck's (row
                             model_step), noise off
step_error_45dbm_db,         the same at -45 and -35 dBm, printed
step_error_35dbm_db
step_NNdbm_transistors_mv,   the two steps at -45, -40 and -35 dBm, printed
step_NNdbm_model_mv
step_model_NNdbm_mv          settled step of the model 0.5 us after an RF edge at -55 to -30 dBm
ber_50dbm                    bit errors over 500 bits (1000 chips) of PRBS-7 at -50 dBm with noise,
                             each chip sampled 750 ns into it, a bit wrong when either chip is
                             (stretch row ber_stretch)
noise_rms_mv                 noise_rms_v of the parameter file, from .noise over 10 kHz to 2 MHz
noise_model_band_rms_mv      rms of the model's comparator input over 10 kHz to 2 MHz, from the
                             Hann-windowed spectrum of 200 us without RF
noise_model_rms_mv           rms of the same record over the whole band
long_burst_margin_mv         lowest comparator input over every run of high chips of a 254-chip
                             -40 dBm burst, from 0.5 us into the run to its end, less trip_rising_v,
                             noise off (row long_burst, the project's own)
long_burst_test_margin_mv    the same through the injector in test mode (row long_burst_test)
bit_errors_40dbm             bit errors of the RF burst with noise, printed
===========================  ===========================================================================

Every burst starts 20 us after ready. The bench exits non-zero when a block
testbench, the compare deck, Icarus or a measure fails.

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

Calibration
-----------

The real-number model takes every block figure from a parameter file, one
``name value`` pair a line in SI units, with ``#`` comments.
``python3 model/parameters.py OUTPUT`` writes that file from inside a signoff
command bench whose cells are spiral, match, core, bias and injector. It runs
the eight block testbenches of benches/blocks below one after the other with
``ngspice -b`` in $SIGNOFF_DIR, one thread each, reads their records and writes
the figures at the corner's supply and temperature. Before a deck runs, the
script inserts after its title line an .include of $SIGNOFF_HEADER, of
$SIGNOFF_NETLIST and of the kit's standard cells, and a .param line for each
figure that the deck takes from an earlier one. The testbenches therefore
simulate the netlists that signoff simulates, the Magic extractions of match,
core, bias and injector with the spiral model.

The script exits non-zero, and writes no file, when ngspice fails or prints an
error, when a record is missing or cannot be read, or when a figure cannot be
measured. Its first comment line names the command, the corner and the commit.
The comments after the figures give the check figures and the CPU time of each
deck. model/parameters_tt.txt is a copy of the file written at tt in the run of
Results, kept for interactive use and for the logic testbench, and its first
line says so.

Every deck joins match, core, bias and injector as cells/receiver.spice does,
with the receiver's wire loads, kit buffers on test_en and inject and a kit
buffer as the load of dout. The extracted core is one flat subcircuit, so a
block cannot be driven alone and its next stage is its load. Each parameter is
read on the nets of the block that it describes: the match gain at rfg against
the port, the detector law at outp - outn against the carrier at rfg, each
stage's figures at its own input and output (outp - outn, op1 - on1 and
op2 - on2), and the comparator's at op2 - on2 and dout. Where no RF is needed,
a current sunk from outp stands in for the signal current of the detector
device, in the direction of RF, as the injector's does. The RF port is
terminated in 50 ohm through the bondpad model and 50 fF as in the receive
bench, and every deck but ready starts from the operating point hint of the
other benches (timer charged, hold released).

============  ==================================================  ========================  =========
Deck          Stimulus and analysis                               Parameters                CPU at tt
============  ==================================================  ========================  =========
small_signal  .noise at op2 - on2 and at outp - outn from         detector pole, stage      5.0 s
              10 kHz to 2 MHz, AC at 2.45 GHz from the port,      gains and corners, noise
              AC current into outp from 100 Hz to 1 GHz
detector      trapezoidal transient through the port, -50 dBm     match gain, detector      81.8 s
              from 50 ns to 0.4 us, then -40 dBm to 0.9 us        law
trip          current into outp that ramps the comparator input   idle level, trips         5.5 s
              slowly up and down, stopped once dout has fallen
delay         the -40 dBm step's current into outp from 0.5 to    comparator delays         4.7 s
              1 us, with 10 ns edges, to 2 us
limit         current into outp ramped from zero to 32 times      stage limits              3.8 s
              the -40 dBm step's from 0.5 to 2.5 us
restore       square wave of current into outp, 1 us at the       restore constants         77.8 s
              -40 dBm step's current and 1 us at zero, 300 us
inject_step   test_en high, inject raised at 0.5 us               injected step             3.8 s
ready         supply and bench current ramped from zero over      ready delay               1.8 s
              10 us, stopped once ready has risen
============  ==================================================  ========================  =========

The trip, delay, limit and restore decks sink the current of the -40 dBm step,
the detector deck's -40 dBm step over the detector's low-frequency resistance
from small_signal (56.6 kohm at tt), and the trip deck also takes the time
constants of the two high-pass corners. The CPU times are the user and system
time of each ngspice run in the tt run of Results, 184 s in all. The whole bench
took 340 s of user time there, most of the rest in the three RF runs of the
compare deck.

Definitions
-----------

A step is positive in the direction of RF, so the detector steps are falls of
outp - outn and the stage outputs rise (op1 - on1 and op2 - on2). Each level is
a time average over the record's own steps.

======================  ==============================================================
Parameter               Definition
======================  ==============================================================
match_gain              carrier amplitude at rfg at the end of the detector deck's
                        -40 dBm over the port amplitude (half the generator's
                        open-circuit amplitude, 3.162 mV)
detector_exponent       n = ln(D40 / D50) / ln(Vg40 / Vg50), where D is the fall of
                        outp - outn over the last 0.15 us of -40 dBm or the last
                        0.1 us of -50 dBm less its idle level, and Vg the carrier
                        amplitude at rfg at the end of each
detector_coefficient    D40 / Vg40^n, in V^(1 - n)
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
amplifierN_limit_v      highest rise of op1 - on1 or op2 - on2 above its idle level
                        on the limit deck's ramp, which must come at least 0.2 us
                        before the ramp ends
idle_v                  op2 - on2 over the first 2 us of the trip deck
trip_rising_v           op2 - on2 less idle_v where dout rises through half the supply
                        on the trip deck's ramp
trip_falling_v          the same where dout falls
delay_rising_s          from op2 - on2, less its idle level, rising through
                        trip_rising_v on the delay deck's step to dout rising through
                        half the supply
delay_falling_s         the same from trip_falling_v to dout falling, after the step
                        ends
noise_rms_v             rms noise at op2 - on2 from .noise, 10 kHz to 2 MHz
noise_density_v         noise density at op2 - on2 at 300 kHz
ready_delay_s           from the supply's rise through 90% of vdd to ready rising
                        through half the supply
======================  ==============================================================

The carrier amplitude is a least-squares fit of a constant and the first three
harmonics of 2.45 GHz to the last 49 periods before the end of each power. A
fit is not biased by the uneven steps of the record (near 30 ps under the
carrier), where a sum over the samples is.

Detector law
~~~~~~~~~~~~

The model's detector step is detector_coefficient x (match_gain x port
amplitude)^detector_exponent. Both match_gain and the law come from the same
-40 dBm, so at -40 dBm the model's detector step is the deck's own, 11.08 mV at
tt. A change of match_gain moves the model's step as the law does, and the
comparisons at -45 and -35 dBm test the law away from the two powers it was
fitted on. The gate amplitude at -50 dBm was 0.3163 of that at -40 dBm, so the
match is linear between them. The AC match gain at the operating point, 4.177,
is printed as a check and lies 0.9% above the 4.138 of the carrier at
-40 dBm. Had the model taken it, its detector step would be 0.16 dB larger.

Stage gain and corners
~~~~~~~~~~~~~~~~~~~~~~

Neither stage is a first-order band-pass. Each has a gain peak at low
frequency. In the small_signal record of the tt run of Results, amplifier1
peaks at 4.33 near 28 kHz and amplifier2 at 4.85 near 14 kHz, against 4.01 and
4.16 at 300 kHz, and both are flat within 1% from 200 to 500 kHz. The gain is
read at 300 kHz, which is what the -40 dBm step sees, and the corners are taken
against it. The model's first-order high-pass has no such peak, so
low-frequency content such as the slow sag of a long burst meets up to 8%
(amplifier1) and 17% (amplifier2) more gain on the transistors than in the
model.

Stage limits
~~~~~~~~~~~~

On the limit deck's ramp in the tt run of Results, op1 rises from 0.843 V to
1.199 V, 1 mV below the supply, for a limit of 348 mV reached 1 us into the
ramp, and on2 falls from 0.841 V to 2 mV, for a limit of 889 mV reached 0.55 us
into it. The
differential outputs then sag by 11 and 124 mV over the rest of the ramp, the
second because op2 follows on1 as the first stage's common mode moves. The
model clips each output at its limit and does not model that sag. At -35 dBm
neither stage reaches its limit (about 135 and 560 mV at tt). Amplifier2 reaches
its own from about -33 dBm and amplifier1 from about -31 dBm.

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

Static trips
~~~~~~~~~~~~

A linear current ramp slow enough for the static trip sags through the two
high-passes to well below the trips. The trip deck therefore sinks a current
that adds the first and second integrals that the high-passes take away, with
tau1 and tau2 from the measured corners, so that the comparator input would rise
at 0.5% of the -40 dBm step a microsecond to 0.6 of the step and fall back at the
same rate. The stacks are not linear, so the input slope over the microsecond
before each trip is read as a check (Results).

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

The delays are read on the delay deck, where the -40 dBm step's current into
outp gives the comparator input the chain's own response to a -40 dBm step
without the carrier, and are timed from the static trips. The model applies
them after its own input passes the same trips. In the tt run of Results they
are 71.8 and 104.3 ns, against 73.1 and 104.0 ns that the RF step of the whole receiver gave
in the run at commit 4a67fe3.

Noise
~~~~~

The model adds white noise to the detector drive, so its spectrum at the
comparator is shaped by the model's detector pole, stage corners and gains.
Its density is set so that the model's chain, evaluated at 300 kHz, gives the
.noise density there. In the tt run of Results the .noise density at
op2 - on2 is 14.0 uV/rtHz at
10 kHz, 3.23 at 100 kHz, 2.43 at 300 kHz and 2.05 at 1 MHz. Below about
100 kHz flicker noise adds to the white floor, which the model leaves out, so
over 10 kHz to 2 MHz the model draws 3.19 mV rms against 3.36 mV from .noise
(3.40 against 3.81 mV at ff_hot).
Over the whole band that its chain passes, up to the low-pass corners near
4 to 6 MHz, the model draws 4.03 mV rms. noise_rms_v, the 10 kHz to 2 MHz
figure, stays in the parameter file for the step-over-noise rows.

Results
-------

Every figure below comes from the model bench run one corner at a time with
``signoff sim signoff/trewur.toml model --corner CORNER --out build/model_CORNER``
on 2026-12-26 from commit 5f39493, the tt run first. The parameter files of the
ss_cold and ff_hot runs say "with uncommitted changes" because
model/parameters_tt.txt, which no bench reads, had already been replaced by the
file of the tt run.

======================  ==============  ==============  ==============
Parameter               tt              ss_cold         ff_hot
======================  ==============  ==============  ==============
match_gain              4.138           4.109           3.960
detector_coefficient    61.72           70.60           49.56
detector_exponent       1.989           1.991           1.987
detector_pole_hz        3.641 MHz       3.166 MHz       4.237 MHz
inject_step             9.143 mV        12.247 mV       7.377 mV
amplifier1_gain         4.012           4.024           3.978
amplifier1_highpass_hz  3.776 kHz       4.746 kHz       2.545 kHz
amplifier1_lowpass_hz   4.694 MHz       4.247 MHz       5.076 MHz
amplifier1_restore_v    -35.68 mV       -34.31 mV       -38.74 mV
amplifier1_limit_v      348.0 mV        407.4 mV        276.9 mV
amplifier2_gain         4.157           4.182           4.103
amplifier2_highpass_hz  3.119 kHz       2.896 kHz       3.083 kHz
amplifier2_lowpass_hz   6.332 MHz       6.036 MHz       6.471 MHz
amplifier2_restore_v    44.67 mV        42.17 mV        47.11 mV
amplifier2_limit_v      888.6 mV        713.3 mV        1013.2 mV
idle_v                  1.3 uV          0.3 uV          -1.5 uV
trip_rising_v           44.63 mV        50.53 mV        37.00 mV
trip_falling_v          36.43 mV        40.96 mV        30.79 mV
delay_rising_s          71.8 ns         73.4 ns         77.0 ns
delay_falling_s         104.3 ns        106.2 ns        101.5 ns
noise_rms_v             3.36 mV         3.30 mV         3.81 mV
noise_density_v         2.426 uV/rtHz   2.408 uV/rtHz   2.533 uV/rtHz
ready_delay_s           443.3 us        632.0 us        396.0 us
======================  ==============  ==============  ==============

=========================================  ============  ============  ============
Check                                      tt            ss_cold       ff_hot
=========================================  ============  ============  ============
detector step at -40 dBm                   11.078 mV     12.419 mV     8.213 mV
detector step at -50 dBm                   1.1223 mV     1.2560 mV     0.8331 mV
gate amplitude at -40 dBm                  13.087 mV     12.993 mV     12.521 mV
AC match gain at the operating point       4.177         4.232         3.892
detector step x both gains                 184.73 mV     208.98 mV     134.04 mV
outp at rest                               0.614 V       0.529 V       0.703 V
trip deck slope before the rising trip     0.52 mV/us    0.49 mV/us    0.20 mV/us
trip deck slope before the falling trip    -0.39 mV/us   -0.37 mV/us   -0.94 mV/us
block decks, CPU                           184 s         179 s         173 s
whole bench, user time of signoff sim      340 s         329 s         322 s
=========================================  ============  ============  ============

======================================  ============  ============  ============
Model bench figure                      tt            ss_cold       ff_hot
======================================  ============  ============  ============
step at -40 dBm, compare deck           185.51 mV     209.22 mV     134.81 mV
step at -40 dBm, model                  181.99 mV     204.80 mV     132.77 mV
step_error_db (row -1.5 to 1.5)         -0.17 dB      -0.19 dB      -0.13 dB
step_error_45dbm_db                     -0.08 dB      -0.07 dB      +0.07 dB
step_error_35dbm_db                     -0.43 dB      -0.30 dB      -0.18 dB
step_model_30dbm_mv                     712.9 mV      663.2 mV      853.3 mV
noise_rms_mv (.noise)                   3.36 mV       3.30 mV       3.81 mV
noise_model_band_rms_mv                 3.19 mV       2.96 mV       3.40 mV
noise_model_rms_mv                      4.03 mV       3.78 mV       4.41 mV
long_burst_margin_mv                    69.4 mV       76.8 mV       45.3 mV
long_burst_test_margin_mv               47.2 mV       74.8 mV       35.7 mV
ber_50dbm (stretch 1e-3)                1             1             1
bit_errors_40dbm                        0             0             0
======================================  ============  ============  ============

The model's -40 dBm step lies 0.13 to 0.19 dB below the compare deck's at every
corner, and within 0.43 dB at -45 and -35 dBm. The product of the detector step
and the two gains lies 0.01 to 0.05 dB below the compare deck's step, and the
rest of the model's error comes from its first-order stages. The -50 dBm step
of the model (18.5 mV at tt) stays below the rising trip at every corner, so
ber_50dbm is 1, as before. The AC match gain lies 0.9% and 3.0% above the
carrier's at tt and ss_cold and 1.7% below it at ff_hot.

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

- Before commit 5f39493 the detector steps, the square-law exponent and the
  comparator delays came from one RF step of the whole receiver (rf_step), and
  step_error_db compared the model with the comparator step of the same run.
  The model then met its own source, and halving match_gain or a linear
  detector left step_error_db where it was. The compare deck now gives the
  only transistor step that the model is held against.
- The rf_step deck first sent -40 dBm and then -50 dBm, and the chain's slow
  fall after the large step was still 2.6 mV above idle 0.4 us later. The
  detector deck reads outp - outn only, whose pole settles within 0.25 us, so
  it sends -50 dBm from idle and -40 dBm straight after.
- The delays were read on the rf_step deck's -40 dBm burst, which needed
  0.74 us of record after it for dout to fall at ss_cold. A current step into
  outp gives the same comparator input without the carrier, at 4.7 s of CPU
  against the 70 s of that deck.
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
