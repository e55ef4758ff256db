Design review
=============

The findings below were found in the plan of the receiver before design work,
by reading and hand calculation, and case R1 by a second reading of the plan.
Cases L1 to L7 were found in the drawn core and its extraction, and F1 to F4
in the model bench and the bench scripts.
Each is kept with the case that showed it, its severity, what was done about
it and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The test-mode bench ended at 270 us, before 32 settling chips and 254
       data chips end 287 us after start, so at most 119 bits were compared
       and the count was never read.
     - high
     - The testmode bench runs 300 us and counts bits from the controller's
       sample strobe.
     - testmode bench at every corner (test_bits, test_errors)
   * - D2
     - One L-section with the series reactance and bypass in MIM left the
       band at the MIM corners (-7.6 dB at ff_hot for 12 nH, -6.0 dB with
       every capacitor moving one way), and a 5 pF bypass cut the gate
       amplitude.
     - high
     - A spiral of about 8 nH, no MIM in the shunt at rfg, a bypass of at
       least 20 pF and the match centred on 2.442 GHz.
     - match bench at every corner (s11_band); the crossings with MIM and MOS
       moving the same way are runs outside CI that come with the corners
   * - D3
     - The RF step goes as 1/T^2 (3.96 dB over 0 to 70 C), so an injected
       step matched at 27 C reached +2.7 to +4.4 dB at ff_hot with the bcs
       detuning and the metal's temperature coefficient.
     - high
     - I_inj of about 0.036 I_det, 0.9 dB below equality at 27 C, and the
       metal temperature coefficient in the spiral model.
     - inject bench at every corner (inject_step)
   * - D4
     - With a 1 kHz high-pass the two AC-coupled stages need 8.9 time
       constants, 1.42 ms, to settle within 5 mV after the supply ramp.
     - high
     - The high-pass stays between 2.5 and 6 kHz at every corner.
     - startup bench at every corner (startup)
   * - D5
     - The plan gave the injector current both directions. A current sourced
       into outp reads every injected chip inverted and fails all 127 bits.
     - high if built as drawn
     - The injector sinks I_inj from outp.
     - inject bench, which prints no finite ratio for a step of the wrong
       sign, and the testmode bench
   * - D6
     - Trips of 57 and 38 mV sized on the smallest step widened a 1 us chip
       by 186 to 229 ns at ss_cold.
     - high above 9 nH, medium at 8 nH
     - Trips sized against the step at every corner with the chain linear at
       the largest step.
     - receive bench at every corner (pulse_width, latency), trip bench over
       30 seeds at tt and ss_cold
   * - D7
     - Detector noise (shot and rppd) takes most of its 220 uV allocation,
       flicker needs 28 um2 of gate per device, and the gate and spiral then
       exceed the rfg capacitance budget above 8 nH.
     - medium
     - Flicker is part of the detector noise budget, the gate stays under
       150 fF, and L is about 8 nH.
     - receive bench .noise (snr) and match bench
   * - D8
     - At -50 dBm the step is about 21 mV at the comparator, under the trip,
       and over 1000 chips the high-pass moves the baseline to the burst
       mean.
     - high on a stretch row
     - None within the plan. The stretch row stays printed as unmet until a
       high-sensitivity mode is added.
     - model bench ber_50dbm, printed as the stretch row ber_stretch (1 at
       every corner)
   * - D9
     - The bench budgets added to 210 CPU minutes before planted faults.
     - medium
     - Trip transients of at most 2 us, faults aimed at short benches, and
       each bench's CPU time recorded at tt.
     - CPU times below, and the time of the whole CI run
   * - R1
     - At ff_hot a -40 dBm burst longer than about 33 chips sags through the
       two high-passes below a 70 mV rising trip.
     - high
     - See the note on R1 below.
     - the model bench's 254-chip -40 dBm burst at every corner in CI, row
       long_burst (Model note)
   * - E1
     - At ff_hot the rising trip, a built-in offset of nVt ln 3 that rises with
       temperature, met the high level of a long burst, whose mean fell to
       57.5 mV against a 55 mV trip 70 to 110 us into a 254-chip burst.
     - high
     - The comparator's offset is set by a tree current and by a current from
       a gate voltage across rppd, both through a source resistor, so the trip
       falls with temperature like the step (note on E1 below).
     - `make long-burst`, the testmode burst over 30 seeds at ff_hot on the
       extracted core with a comparator sample for the trip (Long bursts
       note), and the model bench's 254-chip test-mode burst at every corner
       in CI, row long_burst_test (Model note)
   * - E2
     - A hold released by the tree current alone lets go half way up a 1 ms
       supply ramp, and the first cut's ramp-charged hold never rose on one.
     - high
     - The bias block asserts the hold while the supply is below a level set
       by the tree current in rppd or while the tree current is absent, and a
       timer of a few nA into a MIM releases it 0.39 to 0.62 ms after both
       hold. Either condition dropping out restarts it.
     - startup bench at every corner, the worst of 10 us, 100 us and 1 ms
       ramps, a bench current 1 ms late and a dip to 0.8 V
   * - E3
     - The benches came to about 230 CPU minutes against 240 for 30 minutes
       on 8 cores, and extraction slows every run.
     - medium
     - The benches simulate Magic's extraction with the fingers merged back
       (Layout note), the receive burst starts at 0.3 us with no
       maximum step, and the trip ramp stops at the trip.
     - the CPU time of every bench at tt on the extracted core and the wall
       time of the whole CI run, below
   * - E4
     - An explicit loop break has no net to break in the flat extracted core.
     - medium
     - The loop rows keep the return ratio from the closed-loop response, the
       lower of the two OTAs of each stage, with gain bounds printed.
     - loop bench at every corner on the extracted core, and `make
       loop-break` on the schematic (Amplifier stability note)
   * - E5
     - Start applied 20 us after a 10 us supply ramp sent bits into held
       amplifiers.
     - medium
     - The bias block brings the released hold out as ready, and the
       controller starts its 32-chip wait only once ready is high.
     - `make early-start` at tt on the extracted core (note on E5 below), and
       the logic bench's test ready_late, start applied before ready rises, on
       the model (Test mode note, Logic testbench)
   * - S1
     - The trip bench reads the rising trip on a ramp of about 0.1 mV/ns,
       where the comparator's delay adds to it, so it does not give the
       static trip.
     - low
     - One sample at tt run once with the ramp at a tenth of the rate and with
       a slow fall for the falling trip.
     - `make static-trip` (note on S1 below)
   * - S2
     - A whole CI run took 36 minutes on 8 cores, 217 of its 276 CPU minutes in
       trip samples of 3.6 min each.
     - medium
     - As E3, with the trip bench's step at reltol 2e-4 and its ramp written
       as simulated.
     - the CI run below
   * - S3
     - At the crossings ff_hot_low and ff_wcs the trip bench read the trip at
       1.054 and 1.066 of half the step, because the comparator took about
       0.3 us to switch after its input passed the static trip.
     - medium (outside the sign-off corners)
     - The comparator runs at twice the current with smaller loads and output
       devices, and shorter source resistors keep the static trips.
     - the trip bench at both crossings on the extracted core, 0.905 and
       0.930 (Crossings note, Attempt 1), and the trip rows at tt and
       ss_cold in CI
   * - L1
     - The amplifier busses were placed as mirrors and then slid aside where
       a drop was in the way, so outp and outn extracted 69.4 and 85.8 fF and
       op2 and on2 51.3 and 40.6 fF.
     - high
     - Busses at fixed mirror places, the drops moved instead, and
       layout/amplifier.py refuses a bus whose partner is off its mirror
       place.
     - `make pex`, which prints the pair table and fails on a pair more than
       5% apart (Layout note, Matched pairs), and
       tests/test_amplifier_busses.py
   * - L2
     - hold ran beside the outp busses only, coupling 9.4 fF to op1 and
       9.1 fF to op2 against nothing on their partners, so its release edge
       reached the chain as a differential step.
     - medium
     - Every output bus between vcas and vrp, hold and holdb as a pair on
       the centre line, and the hold switches as exact mirrors.
     - hold's coupling to each output in the pair table of `make pex`, and
       the startup bench at every corner in CI
   * - L3
     - Both Cf units of each OTA lay on one side of the array, up to 10.8 um
       from the centre of their Cin units.
     - medium
     - Row 3 of each array reads "cabd", so each OTA's Cf pair is centred on
       its Cin units.
     - the array table of the Layout note, and the loop and receive benches
       on the extraction in CI
   * - L4
     - The 1 Gohm MIM top plates had nothing above them, and the supplies
       were Metal3 rails inside the edge, with nothing for a chip grid.
     - medium
     - A slotted TopMetal2 plate on vss over both amplifiers, vdd and vss on
       TopMetal1 straps at the core's edges and on Metal5 at the other cells'
       edges, and a port table for every drawn cell.
     - DRC and LVS of every drawn cell in its configuration, and the port
       tables of the Layout note (`make ports`)
   * - L5
     - About 11% of the core was empty, and the core had no supply
       decoupling.
     - low
     - 4.5 pF of vdd to vss MIM above the detector and the comparator.
     - LVS of the core, whose schematic holds the two units
   * - L6
     - The comparator's db output device sat far from its partner (da 10.9 fF,
       db 12.8 fF), the sb track lay beside dc, and the layout note said that
       every wiring capacitance is kept while the rppd bodies float.
     - low
     - The loads and output devices mirrored over the pair with the pair
       tracks reordered (da and db 10.50 and 10.79 fF), sb between static
       tracks, and the note corrected, because the kit's rppd model already
       holds the body capacitance (43.6 fF for a detector load against
       37.7 fF extracted).
     - the pair table of `make pex`, and the AC run of the rppd model in the
       Layout note (Extracted netlist)
   * - L7
     - In the startup bench at ss_cold dout rose and fell during the slow
       ramps, before ready, which a host watching dout takes as a wake-up.
     - medium
     - The comparator holds dout low while hold is asserted, with a series
       PMOS in its pull-up and an NMOS to vss, both gated by hold.
     - the startup bench at every corner in CI, which fails when dout passes
       0.3 of the supply anywhere in any case; run on the earlier comparator
       (commit fc0a454) at ss_cold it failed, dout rising 40.4 us into the
       100 us ramp
   * - F1
     - The logic bench ran the model on model/parameters_tt.txt, a file
       written once, so a change of the comparator's delay or the
       injector's step moved the model bench but not the logic bench.
     - medium
     - The logic bench lists the receiver's cells, so signoff runs it at tt
       as a command bench, and scripts/logic.py writes the parameters with
       the block benches in its own run folder; inside signoff it never
       reads the stored file, which stays for runs by hand.
     - the logic bench in CI, and tests/test_logic.py (a run without the
       cells and a failed block bench both fail)
   * - F2
     - The model's -40 dBm gate amplitude was set so that the detector step
       equalled that of the whole receiver's RF step run, and step_error_db
       compared the model with the comparator step of that same run, so
       halving match_gain or a square law of exponent 1 left the row where
       it was.
     - high
     - Every parameter comes from a bench of its own block: the match gain
       at rfg, the detector's law from outp - outn against the rfg
       amplitude, the stage limits and delays from current steps and ramps
       into outp. step_error_db compares the model with a separate
       whole-receiver run from rest (benches/blocks/compare_step.sp) that no
       parameter reads, with -45 and -35 dBm printed beside it.
     - the model bench at every corner in CI (row model_step), and
       tests/test_model_slip.py on a recorded case: half the match gain moves
       step_error_db by -11.95 dB and an exponent of 1 by +10.6 dB (Model
       note)
   * - F3
     - scripts/receive.py accepted any whole number of chips, so a record
       that ended at 12.0 us would judge 10 chips and every receive row
       could pass.
     - low
     - The script requires the 12 chips and a record that runs on past the
       last fall by the latency limit and half a chip.
     - tests/test_receive.py (a record cut 0.5 us after the last fall, and
       bursts of 10 and 14 chips, fail)
   * - F4
     - The trip bench read the trip where dout crosses on a ramp of about
       0.1 mV/ns, so the comparator's rising delay added to it and trip over
       rms noise read high.
     - low
     - scripts/trip.py reads the rising delay on the bench's own -40 dBm
       step after the trip and takes the ramp's rise over that delay off
       the trip, solving the two together. Both trip rows fall: at tt,
       nominal, the trip went from 62.34 to 55.89 mV (delay 64.4 ns),
       trip over rms noise from 18.55 to 16.63 and trip over half the step
       from 0.675 to 0.605 (`signoff sim` of the trip bench at tt without
       mismatch at commit 316c669, against `make static-trip` at e0e6b38).
     - the trip bench over 30 seeds in CI, and tests/test_trip.py (known
       delays on the step and the ramp, in both orders)

Note on R1
----------

The case held for the plan's 70 mV rising trip. The first trip runs showed a
further problem at the typical corner: dout rose about 135 ns after the static
trip on the trip bench's ramp, so the input-referred trip read 95 to 101 mV
against a half step of 78 mV. The comparator's built-in offset was lowered to a
static rising trip of about 48 mV at tt (43 mV at ss_cold, 55 mV at ff_hot, from
a scratch ramp of the comparator with its real loads), which is also what R1
asks for. The testmode bench sends 254 Manchester chips through the whole
chain at every corner and decodes them without error, with an injected step
0.4 dB below the RF step at ff_hot. That run is on the injector, not on RF, so
the 254-chip RF case runs on the model. The model bench sends it at every
corner in CI and holds the lowest high level over the static rising trip in
the row long_burst (Model note).

Note on E1
----------

`make long-burst` runs the testmode bench's 254-chip burst at ff_hot over 30
seeds on the extracted core, with the comparator input saved, and beside the
receiver a comparator sample on its own bias block whose slow triangle reads
its static trips. The same deck was run over 10 seeds at tt and ss_cold. Every
measured seed decoded all 127 bits, and the rising trip plus 3 sigma stayed
below the lowest high level at every corner:

=========  ========  ===============  ================  ======
Corner     Measured  Lowest high      Trip, mean + 3    Margin
                     level, worst     sigma
=========  ========  ===============  ================  ======
ff_hot     28 of 30  50.6 mV          45.6 mV           5.0 mV
tt         10 of 10  69.7 mV          55.5 mV           14.3 mV
ss_cold    7 of 10   96.0 mV          62.1 mV           33.9 mV
=========  ========  ===============  ================  ======

The runs were made on 2026-12-25 at branch commits b868c5c and d2ece6c, before
the extraction's fingers were merged and before the start-up level and the
operating point were repaired, which is what the five unmeasured seeds met
(Long bursts note). The mean of a long burst settles about 30 mV above idle at
ff_hot because the PMOS feedback resistor stack of amplifier2 rectifies the
one-sided swing of on2, in the Long bursts note.

The run was repeated on 2026-12-26 at commit e0e6b38, with every block but the
spiral drawn and extracted (`make long-burst`, 38 min 34 s of wall time with
five runs at once):

=========  ========  ===============  ================  ======
Corner     Measured  Lowest high      Trip, mean + 3    Margin
                     level, worst     sigma
=========  ========  ===============  ================  ======
ff_hot     30 of 30  56.3 mV          44.9 mV           11.4 mV
tt         9 of 10   74.2 mV          53.2 mV           21.0 mV
ss_cold    10 of 10  100.0 mV         59.0 mV           41.0 mV
=========  ========  ===============  ================  ======

Every measured seed decoded all 127 bits. tt sample 10 found no operating
point, by gmin, source stepping or ngspice's transient operating point, and
was not measured. The lowest high levels rose with the step at the comparator,
which is 12.5 to 15% larger on the drawn receiver (Long bursts note, Results).

Note on S1
----------

`make static-trip` runs one sample of the trip bench at tt, the nominal, with
the ramp also stretched to 15 us and with a slow fall over 15 us. In the run of
2026-12-25 at commit bbf0b0b the rising trip read 71.3 mV on the bench's 1.5 us
ramp, 49.5 mV on the 15 us ramp and the falling trip 30.3 mV, against a half
step of 81.3 mV. The static rising trip is therefore about 22 mV below what the
trip bench reads, 0.61 of half the step, because the comparator switches slowly
near its trip (Baseband chain and bias, open items).

The run was repeated on 2026-12-26 at commit e0e6b38, with the comparator
resized (Crossings note, Attempts at the trip finding) and every block but the
spiral drawn and extracted. The rising trip read 62.34 mV on the bench's ramp,
47.96 mV on the 15 us ramp and the falling trip 32.22 mV, against a half step
of 92.37 mV, so the static rising trip is 0.52 of half the step and 14.4 mV
below what the trip bench reads. Against the first run the ramp's reading fell
by 9.0 mV and the static trip by 1.5 mV, so the gap between them fell from
21.8 to 14.4 mV, which is what the resized comparator, switching sooner after
its trip, was made for; this run does not separate it from the other changes.
The half step rose by 13.6% with the gate bus coupling of the drawn
amplifiers (Layout note, Gate bus beside the stage input). The run took
48 min 36 s of wall time beside the long-burst runs.

Note on E5
----------

`make early-start` runs the testmode bench from power-up at tt on the extracted
core: the supply and the bench current ramp in 10 us, reset is released at
15 us and start is pulsed at 30 us, 20 us after the ramp. In the run of
2026-12-25 at commit ce15e0d ready rose at 443.5 us, the first chip was sampled
at 476.5 us, 33 us later, and all 127 bits were decoded without error. The
same run before the amplifier layout was reordered (Layout note, kick at
the release of the hold) counted 4 errors, because the kick at the release was
still decaying when the chips began.

The run was repeated on 2026-12-26 at commit e0e6b38, with every block but the
spiral drawn and extracted: ready rose at 452.23 us, the first chip was sampled
at 485.19 us, 32.96 us later, and all 127 bits were decoded without error
(197 s of wall time). Ready rose 8.7 us (2.0%) later than at ce15e0d. Between
the two commits the bias tree was drawn (it ran on its schematic before) and
the core's hold wiring was redrawn (Layout note); which of them makes the
8.7 us was not looked into.

Design failures
---------------

Each failure met while the blocks were designed is kept with its cause and fix.
Figures after a fix come from the signoff run of 2026-12-25 at commit 32aa53e.
Figures before a fix come from the signoff sim runs and scratch decks of the
same day that the block notes in doc/notes name.

Band edges at the MIM corners
   With a 7.9 nH spiral, S11 at ff_hot reached only -8.2 dB because the 10% MIM
   shift of Cs detunes the L-section. The spiral was reduced to 6.9 nH and the
   match was centred between the ss_cold and ff_hot dips.

Shunt capacitance short at rfg
   The detector gate and the spiral gave about 0.18 pF against the 0.32 pF that
   6.9 nH needs. A PMOS in accumulation was added at rfg, because a MIM there
   would move with Cs and double the detuning.

Detector current above 5 uA
   The 8-unit detector devices against the 2-unit vbg diode carry 7.3 uA at tt,
   because their drains sit 0.3 to 0.5 V above the diode and the l=1u devices
   have little output resistance. This is not fixed. The power row holds with
   it, and the injector was sized against the currents as they are.

Stage current and gain off the tree
   The l=1u OTA NMOS drew 1.7 times the current density of the vbn diode at its
   0.8 V drain, and the stage gains were 3.1 and 2.8. A cascode now holds its
   drain near the diode's voltage, and the capacitor ratios were raised to 4.21
   and 4.44.

Trip above half the step
   The planned 70 mV rising trip read 95 to 101 mV on the trip bench's ramp.
   The built-in offset was lowered (note on R1), and the trip bench now ramps
   the RF power linearly over 1.5 us, so the step moves at a constant
   0.1 mV/ns and the comparator delay adds about 14 mV rather than 25 mV.

Start-up of about 4 ms
   During the supply ramp the detector output kicks the amplifier1 NMOS gates
   through Cin to 0.34 to 0.47 V against vbn1 at 0.185 V, and the gate
   resistors clear it at about 26 pA. op2 was still 0.40 V away from rest at
   1.5 ms. A start-up hold in each amplifier ties the gates to their rest
   levels for about 100 us after the ramp. Settling is now 116 us at tt.
   The hold is charged by the ramp itself through a gate capacitor, so it
   serves fast ramps only. Scratch copies of the startup bench at tt settled in
   88.6 us after a 100 us ramp, but after a 1 ms ramp, where the hold never
   rises, op2 was still 0.11 V from rest 3 ms after the ramp (4 ms runs of
   2026-12-25). A hold timed from the bias tree rather than from the ramp
   is still open (startup_slow_ramp in signoff/pending).

Injector share rising with temperature
   A w=3.6u l=1u source gave a share of I_det that rose with temperature, and
   l=3u gave +5.9 dB at ff_hot. A w=5u l=8u source has a share that falls with
   temperature like the RF step, and the ratio stays within 1.5 dB.

Empty noise record
   A .save card before .noise leaves the noise analysis nothing to store. The
   benches save their vectors with the save command after .noise.

RF step read low
   Gear integration at 25 ps steps damped the 2.45 GHz resonance of the match
   and read the step about 5% low against 8 ps steps. The RF transients use
   trapezoidal integration with steps of at most 40 ps, which is within 1% of
   the 8 ps result and takes about 30% less time than gear at 25 ps (1.5 us
   scratch runs at tt).

Slow test-mode clock
   A 16 MHz pulse source through an adc_bridge made the testmode bench take
   5.4 minutes at tt. The clock feeds only the controller, so it is made on the
   digital side.

Bench time-outs
   A time-out of 4 minutes a run stopped trip samples on a loaded machine. The
   benches keep signoff's default limit.

Bench CPU time
--------------

The times below are the run times at tt in the run of `.ci/run` on a clean
clone on 2026-12-26 at commit eaaa0c0, with every drawn cell extracted, read
from the birth of each run's ngspice log to its last write (for the command
benches, of the command's log). signoff/trewur.toml ran on seven cores and
the four configurations of the drawn cells one after another on one core
beside it. Each ngspice run is single-threaded, and every bench but the model
bench runs one at a time, so the times track CPU time; the model bench runs its
compare deck beside its block benches, so it holds two cores for about 2.5 min.
The whole run, build, tests and planted faults included, took 27 min 56 s of
wall time, of which signoff/trewur.toml took 23 min 8 s for its benches and
3 min 33 s for its two planted faults. Its benches came to about 161 CPU
minutes over all corners and samples, against the 180 that the plan budgets,
and those of the four other configurations to 10 CPU minutes.

=============  ==========================  ============  ========================================
Bench          Run at tt                   Plan          Remark
=============  ==========================  ============  ========================================
match          4 s                         10 s
receive        10.2 min                    10 min        13.3 us of RF, no maximum step
trip           1.6 min a sample on         1.5 min       90 CPU min for the 60 samples
               average
inject         109 s                       2 min
testmode       170 s                       3.5 min       controller in d_cosim, 300 us
loop           4 s                         10 s
startup        34 s                        3 min         five power-ups in one deck
model          213 s                       10 min        block benches about 190 s, beside them
                                                         the compare deck 160 s, then the model
logic          231 s                       1 min         block benches of its own run, then Icarus
flow           126 s                       10 min        two threads of OpenROAD
core_step      49 s                        2 min         signoff/core.toml, beside the rest
match          3 s                         10 s          signoff/match.toml
startup        39 s                        3 min         signoff/bias.toml
inject         114 s                       2 min         signoff/injector.toml
=============  ==========================  ============  ========================================

The trip samples at tt took 77 to 133 s, 95 s on average, which is above the
plan's 1.5 min, and the receive run is the longest single run, slightly above
its plan. The logic bench is above its plan of 1 min because it runs the block
benches for its model (design review F1). Three changes kept the run inside 30
minutes after the model's calibration and F1 had added about 16 CPU minutes. The
match's planted fault moved to signoff/match.toml, because signoff shares a
configuration's cores among its faults, so the model bench of the remaining
injector fault runs its three corners at once. The model bench runs its compare
deck beside its block benches. The trip bench's step record ends at 0.45 us in
place of 0.55 us, which reads the half step about 1.4% low and so trip over half
the step that much high. The run at commit 96c0285, with the first change only
and the receiver's configuration on eight cores, was green but took 30 min 51 s,
5 min 54 s of it in the faults. The run at commit e126739, before the model's
calibration and F1, took 29 min 13 s, and the one at af018ed, with only the core
drawn, 26 min 38 s.

The run at commit bb6de13, before the model, logic and flow benches, took
17 min 54 s and 127 CPU minutes. The earlier run at commit 59a2838 took
18 min 40 s, and the one at ad7b8ac, with three long-burst runs sharing the
machine, 25 min 52 s. Both
lost trip samples whose operating point converged only by a transient that
stalled, which the 100 ns steps of that transient repaired.
