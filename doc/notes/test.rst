Test mode
=========

In test mode the receiver is screened with DC and low-speed digital pins only.
The test controller sends Manchester-encoded PRBS-7 chips to the injector, which
sinks a current from the detector node outp. Since RF raises the Msig current,
outp falls under RF as well, so the chain sees a step of the same sign and about
the same size as the -40 dBm RF step. The controller samples dout at a
programmable delay, counts bit errors and shifts the count out.

Injector
--------

``cells/injector.spice`` steers a mirrored current between outp and a dummy
drain at vdd. A local NAND of inject and test_en drives the steering pair, so
outp is never loaded while test_en is low. The bias block pulls vbi to vss in
that case as well, and the source then carries no current at all.

=========================  ================================  ==========================================
Device                     Size                              Purpose
=========================  ================================  ==========================================
xmna1, xmna2, xmpa1/2      0.5/0.13 um                       NAND of inject and test_en
xmni, xmpi                 0.5/0.13 um, 1/0.13 um            inverter, gate of the outp switch
xmsrc                      sg13_lv_nmos w=5u l=8u            current source from vbi
xmsw, xmdum                sg13_lv_nmos w=0.5u l=0.13u       steering pair to outp and to vdd
=========================  ================================  ==========================================

The RF step is a share of the detector current, dI/I_det = (A/nVt)^2/4, which
falls with temperature and with the match gain at ff_hot. The source therefore
has a long channel. At l=8u its threshold lies below that of the l=1u vbi diode,
so its current, as a share of I_det, falls with temperature as well. The table
gives the receive-mode Msig current and the injector current with test_en and
inject high, both from the operating point of the whole receiver, and the RF
share that the step ratio of the inject bench implies at the same corner.

=========  ========  ========  ===============  ==================
Corner     I_det     I_inj     I_inj / I_det    RF dI / I_det
=========  ========  ========  ===============  ==================
tt         6.87 uA   0.151 uA  2.2%             2.5%
ss_cold    6.31 uA   0.204 uA  3.2%             3.2%
ff_hot     8.53 uA   0.138 uA  1.6%             1.7%
=========  ========  ========  ===============  ==================

With a source of unit length (w=5u l=1u) the same operating points and RF
shares give a step ratio of +5.9 dB at tt, +2.7 dB at ss_cold and +10.9 dB at
ff_hot, because the RF share drops by 5 dB from tt to ff_hot while the
injector's share rises. A narrower source of unit length (w=3.6u) gave a share
that rose with temperature too, from its narrow-width threshold.

A scratch check of the cell alone at tt, with outp held at vdd - 0.4 V and a
local 0.25 uA diode on vbi, gives 0.169 uA sunk from outp with inject high,
0.12 pA with inject low and 0.171 uA through the dummy. Each inject edge moves
0.8 to 0.9 fC into or out of outp, against 169 fC that the current removes in
one 1 us chip.

Controller
----------

``rtl/controller.sv`` is synthesisable SystemVerilog with an asynchronous
active-low reset. It runs from the 16 MHz tester clock, 16 cycles a chip.

=========== ========= ==================================================
Port        Direction Function
=========== ========= ==================================================
clk         in        tester clock, 16 MHz
rst_n       in        asynchronous reset, active low
test_en     in        low holds the controller idle with inject low
start       in        taken while idle or finished, starts a run
ready       in        the receiver's start-up hold has released, through a two-flop synchroniser
delay[4:0]  in        sample point, in clock cycles after a chip starts
dout        in        comparator output, through a two-flop synchroniser
inject      out       Manchester chips to the injector
done        out       high from the read-out until the next start
sout        out       error count, MSB first, one bit a clock
strobe      out       one clock wide at every chip sample
=========== ========= ==================================================

After start the controller waits 32 chips (512 cycles) with inject low, so the
AC-coupled chain settles. The wait counts only while ready is high, and starts
over if ready falls, so a start applied during power-up waits for the hold to
release. It then sends 127 bits of PRBS-7 (x^7 + x^6 + 1, seed
all ones), a one as a high chip followed by a low chip. With ready already high,
the first chip leaves 512 cycles after the clock edge that takes start. A receive replica of the
sequence starts delay + 2 cycles after the transmitter, so every chip is
compared with dout as it was at the clock edge delay cycles after that chip
started. The two cycles are the synchroniser's latency. A bit is an error when
either of its chips reads wrong, and the 8-bit count saturates at 255 (a run of
127 bits never reaches it). The count is cleared by start.

On the clock edge after the last chip sample, done rises and sout carries bit 7
of the count. Bits 6 to 0 follow on the next seven edges, and sout returns low
after the eighth. A tester reads sout just before each of the eight clock edges
that follow the rise of done.

For d_cosim, ``rtl/controller_cosim.sv`` has one input vector and one output
vector, because vlnggen sorts ports by itself. Element 0 of a d_cosim port list
is the vector's MSB.

========  ===============================================================
Vector    d_cosim order
========  ===============================================================
inputs    clk, rst_n, test_en, start, ready, delay[4], ..., delay[0], dout
outputs   inject, done, sout, strobe
========  ===============================================================

``make controller`` builds ``build/rtl/controller.so`` with Verilator through
ngspice's vlnggen script. vlnggen names the library after the first ``.v`` file
it is given, so the wrapper is copied into the build folder as
``controller.v``. Verilator reads it as SystemVerilog.

The first Icarus bench of the controller drove it through an ideal chain. It
was retired when the logic testbench below took over its cases. Note that with
the asynchronous reset an Icarus bench that holds rst_n low from time zero sees
known outputs only after the first clock edge, since there is no falling edge of
rst_n to trigger the reset. The pytest also runs the built library in ngspice
with a digital chain stand-in (``tests/cases/testmode_loop.cir``), which checks
the port order.

Testbenches
-----------

Both benches simulate the whole receiver on transistors with iref at 1 uA
through 100 Mohm, test_en and inject through sg13g2_buf_1 cells, and dout into
the input of a further sg13g2_buf_1.

The inject bench (``benches/inject.sp``, ``scripts/inject.py``) runs two
transients from their own operating points. The first, in receive mode, turns
on 2.45 GHz at -40 dBm (6.32 mV open circuit through 50 ohm and the pad) at
0.2 us. The second, with RF off and test_en high, raises inject at 0.2 us. Each
step is v(xrx.op2) - v(xrx.on2) averaged from 0.5 to 0.7 us after the edge, less
its average over the 0.15 us before the edge. step_ratio_db is the injected
step over the RF step. When the injected step is negative, the figure is nan
and inject_sign is -1. A scratch copy of the injector with its steering gates
swapped gave an injected step of -133.9 mV at tt, inject_sign = -1 and no
value for step_ratio_db. The RF transient takes most of the time, since the
solver takes steps of about 13 ps while RF is on, so it ends 0.75 us after the
RF edge.

=========  ===========  ==============  =============  ===========
Corner     RF step      Injected step   step_ratio_db  CPU time
=========  ===========  ==============  =============  ===========
tt         155.6 mV     135.6 mV        -1.20 dB       84 s
ss_cold    180.7 mV     185.4 mV        +0.22 dB       95 s
ff_hot     109.8 mV     105.1 mV        -0.39 dB       87 s
=========  ===========  ==============  =============  ===========

The testmode bench (``benches/testmode.sp``, ``scripts/testmode.py``) runs the
built controller in d_cosim for 300 us, with no RF. Reset is released at 0.5 us
and start is pulsed at 1 us, so the read-out ends about 288 us into the run.
delay[4:0] is 12, a sample 750 ns into each chip. At tt dout follows inject by
180 to 350 ns on a rising chip and 125 to 180 ns on a falling one, which leaves
about 400 ns on both sides of the sample. The controller's digital nets are
written with eprvcd, and the script counts strobes (bits_checked is half of
them) and reads the count on sout after done rises. A run with no read-out
prints bit_errors = nan.

=========  ==========  ============  ===========
Corner     bit_errors  bits_checked  CPU time
=========  ==========  ============  ===========
tt         0           127           98 s
ss_cold    0           127           92 s
ff_hot     0           127           105 s
=========  ==========  ============  ===========

The figures are from ``signoff sim signoff/trewur.toml inject`` and ``testmode``
at each corner, runs of 2026-12-25, with the blocks as they stood that day.

Logic testbench
---------------

The logic bench is the command ``python3 scripts/logic.py``, run from the
project root. It compiles and runs two Icarus benches (``iverilog -g2012``) and
prints one result line a test, a line for every failed check with its expected
and seen values, and ``failures = N`` last, where N counts the failed checks. A
test that ran no checks counts as one failure. The script exits non-zero when
iverilog or vvp is missing, a source or the model's parameter file is missing, a
compile fails, vvp stops without reaching the end of its tests (a watchdog ends
a run after a fixed count of clock cycles), or a result line is missing,
repeated, garbled or disagrees with the failure lines printed. It writes only in
``$SIGNOFF_DIR``, or in ``build/logic`` outside signoff. In signoff the bench
lists the receiver's cells, so it runs at tt with the corner's netlists, and
the script first runs the block benches (``model/parameters.py``) into its run
folder and gives the model that parameter file; a run inside signoff without
the cells fails, and so does a failed block bench. Run by hand, the model takes
the stored ``model/parameters_tt.txt``. ``--controller``, ``--model`` and
``--parameters`` replace the default sources (``rtl/controller.sv``,
``model/receiver.sv`` and the parameter file), and ``--bench reset`` runs the
reset test alone. ``tests/test_logic.py`` tests
the parsing of the bench output and the script's failures.

``rtl/tb/controller_tb.sv`` places the controller around the real-number
receiver model (``receiver_model``, seed 1, noise on) in test mode with RF off,
from a 16 MHz clock. Three bench-side paths sit between them: an XOR of the
model's dout with an error mask before the controller's dout input, a gate that
can hold the controller's ready low, and an ideal chain of 5.16 cycles that can
replace the model's dout. Every run is followed through the same steps. The
first chip is due 512 cycles after the clock edge that takes start, or 513
cycles after the first edge that sees ready high if that is later, and inject
must be low until then. From that edge the 254 chips on inject are compared,
cycle by cycle, with the bench's own reference, which is PRBS-7 by its
recurrence (each bit the XOR of the bits 6 and 7 before it, seed all ones) and
a Manchester encoder that sends a one high then low. The bench samples dout at
the same clock edges as the controller's first synchroniser flop, delay cycles
into each chip, and counts bit errors itself. Each strobe must fall delay + 2
cycles into a chip, and 254 must come before done. The eight bits on sout from
the rise of done must equal the bench's own count (saturated at 255), done must
stay high through them and sout must be low after. A gap of 64 chips follows
every run, so the AC-coupled chain of the model returns to rest before the next
start.

=============  ==============================================  =========================================
Test           Applied                                         Checked
=============  ==============================================  =========================================
ready_late     supply of the model raised, start 20 us later;  ready still low at start, first chip
               then a run with ready held low for four         32 chips plus one to two cycles after
               cycles 20 chips into the settling wait          ready rises or returns, count 0
clean          a run at delay 12                               count 0, 254 strobes (127 bits), done
chips          every complete run                              chips on inject against the reference,
                                                               inject low after the last chip
forced_errors  one wrong chip in each of two bits and both     counts 3, 127 and 255
               chips of a third; every chip wrong; every
               chip wrong with the count preloaded to 200
readout        75 bits with one wrong chip each                sout reads 01001011 MSB first with done
test_en_drop   test_en low in a high chip of the burst, then   inject, done, sout and strobe low a clock
               600 cycles with start high; test_en low in      later and throughout, a clean run after
               the third bit of a read-out of 127
delay_sweep    a run at each delay from 0 to 31                one window of delays with count 0, which
                                                               holds 12, with delays 0 and 31 failing
sample_point   the ideal chain of 5.16 cycles at delays 5,     counts 127, 0, 0 and 127
               6, 21 and 22
=============  ==============================================  =========================================

Saturation needs more errors than a run of 127 bits can make, so the bench
writes 200 into the controller's error_count at the first chip, after start
has cleared it. This is the only check that reaches inside the controller.

``rtl/tb/reset_tb.sv`` runs the controller alone with every input defined and
dout from a chain of 5.16 cycles. rst_n is asserted by a falling edge 10 ns
into the run and released four cycles later. The bench then applies start with
ready low, raises ready, runs to the read-out, drops test_en for 20 cycles in
the burst of a second run, runs a third to the read-out, and asserts rst_n
again in the burst of a fourth. From 1 ns after the first assertion, inject,
done, sout and strobe are checked at every falling clock edge and at every
change, and any x or z fails the test. The outputs must also be low 1 ns into
each reset and at its end.

Two faults of Icarus 13 shape the benches. A string parameter of an instance takes
a literal only, so the model's parameter file reaches the bench as the macro
RECEIVER_PARAMETERS. ``$isunknown`` of a concatenation reads 1 for known bits,
so the reset test takes the reduction XOR instead.

Results
~~~~~~~

The logic bench passes on ``rtl/controller.sv`` around ``model/receiver.sv``
with ``model/parameters_tt.txt`` (``python3 scripts/logic.py``, 2026-12-25,
commit c771293 with that parameter file, written by the model bench at tt in
the same commit): every test passes, the reset test watches 12153 clock cycles,
the first chip comes 32.10 us after ready with start applied 448.6 us before
it, and the delays from 5 to 17 cycles read no error. Both benches took 28.8 s
of CPU time, 5 ns model steps included. The counts by delay from 0 to 31 were
127 127 127 32 2, thirteen zeros, 5 120, and 127 for the rest.

In the run of ``.ci/run`` on a clean clone on 2026-12-26 at commit eaaa0c0
the logic bench ran at tt with the parameters that its own block benches wrote
in that run, and every test passed (0 failures) in 231 s, block benches
included.

The first cut was also run on a scratch stand-in of the model, in which dout
follows inject by 250 ns rising and 150 ns falling, with the window of delays
5 to 18. Scratch copies of ``rtl/controller.sv`` with a deliberate slip were run
on that stand-in at commit 44fed6b. With the second slip the controller reads a
count of 0 on every clean run, and only the comparison with the bench's own
reference and count finds it. The planted logic fault of signoff/trewur.toml is
that slip (tests/faults/controller_manchester_polarity.patch). Run around the
model with a scratch parameter file of typical figures, it gave 91 failures.

==========================================================  ===========  ====================================
Slip                                                        Failures     Tests that failed
==========================================================  ===========  ====================================
Manchester polarity inverted in the encoder                 62           every test but reset
Polarity inverted in the encoder and the receive replica    91           every test but reset
Saturation of the count removed                             2            forced_errors (255 read as 71)
==========================================================  ===========  ====================================

Design notes
------------

- A source scaled in width from the unit (w=3.6u l=1u) gave 1.4 times the
  expected current and a share that rose with temperature, from the
  narrow-width threshold shift. A shorter source (w=5u l=3u) then gave step
  ratios of +3.4 dB at tt, +3.0 dB at ss_cold and +5.9 dB at ff_hot. The source
  is now w=5u l=8u, whose share falls further with temperature, and the ratio
  stays within 1.5 dB over the corners.
- vlnggen given only ``.sv`` files wrote its library as ``.so`` in a folder
  ``_obj_dir``. The wrapper is now passed as ``controller.v``.
- The inject bench first ran 1.9 us of RF and took 2 min 17 s at tt. The RF
  step settles within 0.4 us at tt, so the run now ends 0.75 us after the
  edge.
- The testmode bench first took its clock from a pulse source through an
  adc_bridge and took 5 min 26 s at tt. The clock is now a d_osc on the digital
  side, and the bench takes about 1 min 40 s.
