Design review
=============

The plan of the receiver was reviewed before design work by reading and hand
calculation. Each finding below is kept with the case that showed it, its
severity, what was done about it and the bench or run that covers it. A second
review of the plan added case R1.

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
     - model bench ber_50dbm (not built yet)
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
     - a 254-chip ff_hot case on the model (not built yet)
