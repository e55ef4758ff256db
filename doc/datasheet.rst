Trewur 2.45 GHz wake-up receiver
================================

Trewur is an always-on on-off-keyed wake-up receiver macro for the 2.4 GHz
band on IHP SG13G2. It decodes a 500 kb/s Manchester burst (1 us chips) at
-40 dBm, draws 30.3 uW at 1.2 V and 27 C, and works from 1.08 to 1.32 V and
from 0 to 70 C. A test mode lets a production tester screen the baseband chain
and the comparator with DC and low-speed digital pins only.

An L-match takes about 12 dB of passive voltage gain from a modelled spiral
inductor ahead of a subthreshold square-law envelope detector with a replica
branch. Two AC-coupled capacitive-feedback stages amplify the detector step by
about 16.7, and a continuous-time comparator with hysteresis turns it into
chips on dout. One 1 uA bench current biases every block. In test mode a
SystemVerilog test controller sends PRBS-7 chips to a MOS-switch injector,
which sinks a current from the detector output, samples dout and reads out the
error count.

.. code-block:: text

          pad      match                 detector           amplifier1        amplifier2        comparator
   rfin --[bondpad]--[Cs]--+-- rfg ------[Msig]-- outp ===[A1p]=== op1 ===[A2p]=== op2 ==[+   ]-- dout
      50 ohm port          |             [Mrep]-- outn ===[A1n]=== on1 ===[A2n]=== on2 ==[-   ]
                       [spiral]            ^
                           |               |  injector (test_en, inject) sinks I_inj from outp
                      vbg (bypassed)       |
    iref --> [bias mirror tree] --> vbg, amplifier, comparator and injector bias
    clk rst_n test_en start delay[4:0] ready --> [controller] --> inject, done, sout  (samples dout)

Pins
----

==========  =========  ===================================================================
Pin         Direction  Function
==========  =========  ===================================================================
rfin        in         RF input, 50 ohm, through the bond pad
iref        in         bench current, 1 uA into the pin
test_en     in         test mode, active high, logic level
inject      in         injector control in test mode, from the controller
dout        out        recovered chips, rail to rail, one sg13g2_buf_1 input as load;
                       held low while ready is low
ready       out        high once the start-up hold has released the amplifiers
vdd, vss    supply     1.08 to 1.32 V
==========  =========  ===================================================================

The test controller is a separate synthesisable block (rtl/controller.sv).

==========  =========  ===================================================================
Pin         Direction  Function
==========  =========  ===================================================================
clk         in         tester clock, 16 MHz
rst_n       in         asynchronous reset, active low
test_en     in         low holds the controller idle with its outputs low
start       in         starts a run while idle or finished
ready       in         from the receiver, through a two-flop synchroniser
delay[4:0]  in         sample point in clock cycles after each chip starts
dout        in         from the receiver, through a two-flop synchroniser
inject      out        Manchester chips to the receiver's inject pin
done        out        high from the read-out until the next start
sout        out        8-bit error count, MSB first, one bit a clock
strobe      out        one clock wide at every chip sample (for testbenches)
==========  =========  ===================================================================

Operating conditions
--------------------

=======================================  ===========  ===========  ===========  ======
Parameter                                Min          Typ          Max          Unit
=======================================  ===========  ===========  ===========  ======
Supply voltage vdd                       1.08         1.2          1.32         V
Temperature                              0            27           70           C
Bench current into iref                               1                         uA
RF band                                  2.400                     2.4835       GHz
RF input power for decoding              -40                                    dBm
Supply ramp to 90% of vdd                10 us                     1 ms
Tester clock in test mode                             16                        MHz
=======================================  ===========  ===========  ===========  ======

Electrical characteristics
--------------------------

Typical is the tt corner (tt MOS, typical passives, 1.2 V, 27 C). Minimum and
maximum are taken over tt, ss_cold (ss MOS, wcs passives, 1.08 V, 0 C) and
ff_hot (ff MOS, bcs passives, 1.32 V, 70 C), with the corner in parentheses.
The source column names how each figure was made.

============  ==========================================================================================
Source        Run
============  ==========================================================================================
E             Magic's extractions of the core, match, bias tree and injector (fingers merged) with
              the spiral model, ``.ci/run`` on a clean clone, 2026-12-26, commit eaaa0c0
B             block benches of the model bench (benches/blocks) on the same netlists, same run
M             real-number model (model/receiver.sv) with the B parameters of its corner, same run
============  ==========================================================================================

RF front end

==============================================  =============  =============  =============  =======  ======
Parameter                                       Min            Typ            Max            Unit     Source
==============================================  =============  =============  =============  =======  ======
S11, worst from 2.400 to 2.4835 GHz             -16.1 (tt)     -16.1          -9.6 (ss)      dB       E
Match voltage gain, port to rfg, 2.45 GHz       3.96 (ff)      4.14           4.14 (tt)      V/V      B
Detector step outp - outn at -40 dBm            8.21 (ff)      11.08          12.42 (ss)     mV       B
Detector step outp - outn at -50 dBm            0.833 (ff)     1.122          1.256 (ss)     mV       B
Detector output pole                            3.17 (ss)      3.64           4.24 (ff)      MHz      B
==============================================  =============  =============  =============  =======  ======

Baseband chain

==============================================  =============  =============  =============  =======  ======
Parameter                                       Min            Typ            Max            Unit     Source
==============================================  =============  =============  =============  =======  ======
Amplifier1 gain at 300 kHz                      3.98 (ff)      4.01           4.02 (ss)               B
Amplifier1 high-pass corner                     2.54 (ff)      3.78           4.75 (ss)      kHz      B
Amplifier1 low-pass corner                      4.25 (ss)      4.69           5.08 (ff)      MHz      B
Amplifier2 gain at 300 kHz                      4.10 (ff)      4.16           4.18 (ss)               B
Amplifier2 high-pass corner                     2.90 (ss)      3.12           3.12 (tt)      kHz      B
Amplifier2 low-pass corner                      6.04 (ss)      6.33           6.47 (ff)      MHz      B
Amplifier1 output limit, RF direction           277 (ff)       348            407 (ss)       mV       B
Amplifier2 output limit, RF direction           713 (ss)       889            1013 (ff)      mV       B
Phase margin, amplifier1                        101.1 (tt)     101.1          101.4 (ff)     deg      E
Phase margin, amplifier2                        96.8 (ss)      97.8           99.5 (ff)      deg      E
Settled step at the comparator, -40 dBm         134.8 (ff)     185.5          209.2 (ss)     mV       E
Rms noise at the comparator, 10 kHz to 2 MHz    3.30 (ss)      3.36           3.81 (ff)      mV       E
Step over noise, 12-chip burst (estimate)       33.5 (ff)      50.0           55.0 (ss)               E
==============================================  =============  =============  =============  =======  ======

The step over noise row takes the step at the end of the longest high run of
the receive bench's 12-chip pattern (168.0 mV at tt), which sits below the
settled step of an isolated burst because the high-passes have moved the
baseline by then. The noise is integrated from .noise, so the figure is an
estimate.

Comparator

==============================================  =============  =============  =============  =======  ======
Parameter                                       Min            Typ            Max            Unit     Source
==============================================  =============  =============  =============  =======  ======
Rising trip, static, nominal                    37.0 (ff)      44.6           50.5 (ss)      mV       B
Falling trip, static, nominal                   30.8 (ff)      36.4           41.0 (ss)      mV       B
Delay after the rising trip, -40 dBm step       71.8 (tt)      71.8           77.0 (ff)      ns       B
Delay after the falling trip, -40 dBm step      101.5 (ff)     104.3          106.2 (ss)     ns       B
Trip, delay taken off, 30 seeds, tt             47.9           55.4 (mean)    63.0           mV       E
Trip, delay taken off, 30 seeds, ss             54.3           61.9 (mean)    69.3           mV       E
Trip over rms noise, 30 seeds at tt and ss      14.2 (tt)      16.5 (tt)      20.9 (ss)               E
Trip over half the -40 dBm step, 30 seeds       0.52 (tt)      0.61 (tt)      0.69 (tt)               E
==============================================  =============  =============  =============  =======  ======

The trip bench reads the trip on a power ramp that moves the comparator input
at about 0.1 mV/ns, and takes off the input's rise over the comparator's rising
delay, which it reads on its own -40 dBm step (62 to 69 ns). The trip still
sits above the static trip, because the comparator switches slowly close to
its trip. The static trips come from a current ramp at 0.15 to 0.9 mV/us.

Receiver

==============================================  =============  =============  =============  =======  ======
Parameter                                       Min            Typ            Max            Unit     Source
==============================================  =============  =============  =============  =======  ======
Chip errors, 12-chip burst at -40 dBm           0              0              0                       E
First data edge after the RF edge at -40 dBm    128 (tt)       128            134 (ss)       ns       E
Pulse-width distortion at -40 dBm               9.6 (ff)       12.6           13.1 (ss)      % chip   E
Receive power, supply and bench current         23.5 (ss)      30.3           39.0 (ff)      uW       E
Start-up, supply ramp to settled and idle       433.4 (ff)     496.2          697.4 (ss)     us       E
ready after a 10 us supply ramp                 396 (ff)       443            632 (ss)       us       B
Model step against the transistors, -45 dBm     -0.08 (tt)     -0.08          0.07 (ff)      dB       M
Model step against the transistors, -40 dBm     -0.19 (ss)     -0.17          -0.13 (ff)     dB       M
Model step against the transistors, -35 dBm     -0.43 (tt)     -0.43          -0.18 (ff)     dB       M
Long-burst margin, 254 chips at -40 dBm         45.3 (ff)      69.4           76.8 (ss)      mV       M
Long-burst margin, 254 chips in test mode       35.7 (ff)      47.2           74.8 (ss)      mV       M
Bit error rate, 1000 chips at -50 dBm           1              1              1                       M
==============================================  =============  =============  =============  =======  ======

Above -40 dBm the amplifiers clip, and the pulse after the last high chip of a
burst is stretched, so the pulse-width distortion fails 20% of a chip at
-30 dBm.

The long-burst margin is the lowest comparator input over the high chips of a
127-bit PRBS-7 burst at -40 dBm, from 0.5 us into each run of high chips, less
the static rising trip, on the noise-free model, and the test-mode margin is the
same for the burst sent through the injector. The bit error rate at -50 dBm
misses the stretch goal of 1e-3. At -50 dBm the step at the comparator (13.5 to
20.8 mV) stays below the rising trip, so dout never rises and every bit reads
wrong. Meeting it takes a data slicer that follows the AC-coupled mean of the
burst and about two to three times the detector current, because even a slicer
at the mean needs a -40 dBm step of about 60 to 80 times the rms noise, against
33 to 55 as built.

Test mode

==============================================  =============  =============  =============  =======  ======
Parameter                                       Min            Typ            Max            Unit     Source
==============================================  =============  =============  =============  =======  ======
Bit errors, 127 PRBS-7 bits through the         0              0              0                       E
injector, delay 12
Injected step over the -40 dBm RF step          -1.72 (tt)     -1.72          -0.30 (ss)     dB       E
Injected detector step outp - outn              7.38 (ff)      9.14           12.25 (ss)     mV       B
==============================================  =============  =============  =============  =======  ======

Test controller (rtl/controller.sv on sg13g2_stdcell, the kit's stock
OpenROAD flow, ``python3 flow/run.py``, 2026-12-25, commit 9d39965)

==============================================  ==================================================
Parameter                                       Value
==============================================  ==================================================
Clock                                           16 MHz, 5% derate on every cell
Setup slack, slow and fast corner               9.71 ns and 9.88 ns (bound on dout and ready);
                                                45.7 ns and 46.8 ns on clocked paths
Hold slack, slow and fast corner                0.286 ns and 0.118 ns
Routing and antenna violations                  0
Cells                                           613, of them 89 flip-flops, on a 183 x 183 um die
==============================================  ==================================================

Plots
-----

.. figure:: datasheet/s11.png

   S11 of the match with the pad and the detector load, at the three corners
   (E). The band is shaded, and the dashed line is the -8 dB limit.

.. figure:: datasheet/step_over_power.png

   Settled step at the comparator input against RF power on the model (M),
   with the steps of the whole receiver on the extractions at -45, -40 and
   -35 dBm (E), from the run that no model parameter is taken from. Above
   -35 dBm amplifier1 leaves the range where its restore law was measured,
   so the model's figure at -30 dBm was not compared with the transistors.

.. figure:: datasheet/receive.png

   The receive bench's 12-chip pattern at -40 dBm at tt (E): RF envelope,
   comparator input less its idle level, and dout.

.. figure:: datasheet/trips.png

   Trip of each of the 30 mismatch seeds at tt and ss_cold on the trip bench's
   ramp, its rising delay taken off, against three times the rms noise and half the -40 dBm step of the
   same seed (E).

.. figure:: datasheet/startup.png

   Start-up from a 1 ms supply ramp at tt (E): the hold releases ready about
   0.15 ms after the ramp ends, and op2 and on2 are then at rest.

Test mode
---------

With test_en high the controller runs from a 16 MHz tester clock, 16 cycles a
chip. After start, and once ready is high, it waits 32 chips with inject low so
that the AC-coupled chain settles. It then sends 127 bits of PRBS-7 (x^7 + x^6
+ 1, seed all ones) on inject, a one as a high chip followed by a low chip.
Each chip of dout is sampled delay[4:0] clock cycles after the chip starts,
through a two-flop synchroniser. A bit counts as an error when either of its
chips reads wrong, and the 8-bit count saturates at 255. On the model at tt the
delays from 5 to 17 cycles read no error, and delay 12 (750 ns) is the one that
the testbenches use.

=============================  =====================================================
Event                          Time
=============================  =====================================================
start taken, ready high        clock edge 0
first chip on inject           512 cycles (32 us) later
last chip sample               about 4580 cycles (286 us) after start
done rises, sout = bit 7       on the clock edge after the last sample
sout = bits 6 to 0             on the next seven edges, then low
=============================  =====================================================

A tester reads sout just before each of the eight clock edges that follow the
rise of done. test_en low returns the controller to idle with inject, done and
sout low at once, and the receiver's injector draws no current.

Application notes
-----------------

Bench current
   iref takes 1 uA into the pin from a current source referred to vdd, for
   example a precision mirror of the chip's reference. Every current of the
   receiver scales with it, including the detector current and therefore the
   step, the trips and the power. The pin has no internal current source, so
   the receiver is fully off without it, and ready stays low.

RF pad
   The match expects a 50 ohm source through the kit's bond pad model with
   about 50 fF of pad capacitance. The spiral lies outside the drawn core and is
   placed beside the rfg pin of the core. Extra capacitance at the pad or at rfg
   moves the match centre, which has 1.6 dB of S11 margin at ss_cold.

Supply ramp
   The start-up hold keeps both amplifiers at rest while the supply is below
   0.87 to 1.02 V or the bench current is absent, and releases them 0.40 to
   0.63 ms after both are present. Ramps from 10 us to 1 ms, a bench current
   that arrives 1 ms after the supply, and a dip to 0.8 V and back all settle
   within 0.70 ms at every corner. A dip below the hold level restarts the
   hold, and ready falls during it. While the hold is asserted the comparator
   holds dout low, so a host that watches dout sees no edge before ready
   rises; the startup bench fails if dout passes 0.3 of the supply anywhere in
   any of its power-up cases. A tester that applies start before ready
   rises loses no bits, because the controller's settling wait begins only once
   ready is high.
   vdd must be steady while the receiver listens. A move of the supply inside
   its range that is fast against the start-up time, such as a droop from 1.32
   to 1.08 V, upsets the AC-coupled stages: dout can rise with no RF signal,
   and the receiver stays deaf until the stages settle again.

Layout
------

Every block but the spiral is drawn by the klayout.db scripts in layout/. Each
cell is clean in the kit's KLayout DRC deck and LVS matched to its schematic in
cells/. The spiral stays a model and is placed beside the match's rfg pin.

==========  ====================  ==========================================================
Cell        Size                  Content
==========  ====================  ==========================================================
core        232.47 x 139.88 um    detector, both amplifiers with their MIM arrays under a
                                  grounded TopMetal2 plate, comparator, 4.5 pF of supply
                                  decoupling
match       144.80 x 124.20 um    Cs, the trim and the vbg bypass
bias        205.10 x 49.30 um     mirror tree, start-up hold and ready
injector    22.00 x 18.30 um      current source, steering pair and drive
==========  ====================  ==========================================================

vdd and vss reach the core on TopMetal1 straps at its edges and the other cells
on Metal5 at their edges. The port tables of every cell are in the Layout note.

.. figure:: layout.png

   The four drawn cells, from left to right the core, the match, the bias
   tree and the injector, drawn by ``make layout-plot`` from the built GDS.

.. figure:: core_layout.png

   The drawn core, detector on the left and the comparator on the right.
