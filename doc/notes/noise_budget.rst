Noise budget by device
======================

The rms noise at the comparator input, v(xrx.xcore.op2, xrx.xcore.on2)
integrated from 10 kHz to 2 MHz, is the denominator of the receive bench's step
over noise. This note splits its power among the device groups of the receiver
at tt and ff_hot, with the match, core, bias tree and injector on their Magic
extractions (fingers merged) and the spiral on its model.

Testbench
---------

``runs/noise_budget.toml`` includes ``signoff/trewur.toml``, so the cells are
the ones the sign-off benches simulate. The deck, ``runs/noise_budget.sp``, is
the receive testbench at rest: the same supply, reference current, 50 ohm port,
pad, kit buffers and start-up node set, with the carrier off. Its .noise
analysis has a points-per-summary argument of 1::

   noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg 1

With that argument ngspice adds every device's noise, integrated over the band,
to the noise2 plot beside onoise_total. ``print all`` writes the plot to
noise_devices.txt. ``scripts/noise_budget.py`` reads it together with the deck
that signoff wrote into the run folder (run.sp and cells.spice), groups the
devices and checks that the groups add up to onoise_total within 0.1% of its
power. As the post script it prints each group's share as a figure, and
``make noise-budget`` then prints the table of both corners.

Noise by device in ngspice 45
-----------------------------

Every device has a vector of its own total, onoise_total_DEVICE, and one for
each of its noise sources, onoise_total_DEVICE_SOURCE, in V rms. A device inside
a subcircuit is named by its first letter and its instance path, for example
n.xrx.xcore.x23.nsg13_lv_nmos. All three kinds of noisy device in the receiver
give contributions:

=====================  ==============================================================
Device                 Sources written
=====================  ==============================================================
sg13_lv_nmos, _pmos    PSP through OSDI: idid, ididedge, igig, igs, igd, ibs, ibd, two
                       named flicker, and the resistances rgate, rdrain, rsource,
                       rbulk, rjund, rjuns and rwell
rppd                   r3_cmc through OSDI: body thermal and 1/f noise, and the thermal
                       and shot noise of each end
resistor               thermal and 1overf, for the spiral's resistors, the 55 mohm
                       series resistor in the kit's cap_cmim and the extraction's
                       1e15 ohm ties of floating nets
=====================  ==============================================================

Capacitors make no noise. The totals of the OSDI devices (PSP and r3_cmc) are
wrong in ngspice 45. For the bias tree's NMOS x4 at tt, for example, the device
total reads 2.06 mV where its sources add up to 6.6 uV, and the 213 device
totals add up to 1.78 V rms against an onoise_total of 3.36 mV. In both corners
each of the 151 wrong totals equals the input-referred noise written for one of
its device's sources (idid for PSP, body thermal noise for r3_cmc). This fits
the cause that a later version of src/osdi/osdinoise.c (repository imr/ngspice,
commit 24f0f23) corrects: the integrated noise of an instance is kept in rows
whose stride is the number of sources, one too few, so the instance's output
total shares its slot with the input noise of its first source. The script
therefore adds the powers of the sources alone, which add up to onoise_total
exactly, and never reads a device total. Note that the PSP model writes two
sources under the one name flicker, and both are kept.

Grouping
--------

The extraction renumbers the devices of the drawn cells but keeps the instance
path down to the cell (xrx.xbias.x4), and outside the core that path decides
the group: xrx.xl and xrx.xmatch are the match and spiral, xrx.xbias the bias
tree, xrx.xinj the injector and rport the 50 ohm port. The core is one flat
cell, so a core device is grouped by its nets. Magic names them as the
schematic does, with an instance's inner net n of xa1 as xa1_n, and the script
flattens a schematic core in the same way, so one rule serves both:

===============================  ================================================
Group                            Core device
===============================  ================================================
amplifierN gate-resistor stacks  drain or source on a net xaN_rn_* or xaN_rp_*
amplifierN hold switches         other device on xaN_* nets, gate on hold or
                                 xaN_holdb
amplifierN OTA devices           every other device on xaN_* nets: the input,
                                 cascode and load transistors, the cascode and
                                 resistor gate bias, Cin and Cf
comparator                       a net xcmp_*, or dout
detector loads                   rppd on outp or outn
detector devices                 MOS with its drain on outp or outn and its gate
                                 on rfg or vbg
other                            the rest: decoupling, the detector's filter
                                 capacitors and the floating-net ties
===============================  ================================================

A device on the inner nets of two blocks stops the script, as does a noise
source that no device of the netlist makes. Outside the core, the kit buffers,
the bench's sources and the wire loads count as other.
``tests/test_noise_budget.py`` flattens ``cells/receiver.spice`` and checks that
the rule puts each of the 96 MOS and rppd devices of the schematic core in the
group that its instance name gives (xrn* and xrp* stacks, xmh* and xks* hold
switches, the rest of an amplifier its OTA devices, xdet's xr* loads). It also
reads a typed-in case in ``tests/cases/noise_budget_small`` with known shares
and wrong OSDI device totals.

Results
-------

``make noise-budget`` was run on 2026-12-26 at commit 1c4f393, from 04:08:51
UTC, in 12.3 s of wall time with both corners at once:

===============================  ========  =======  ========  =======
Group                            tt (uV)   tt (%)   ff_hot    ff_hot
                                                    (uV)      (%)
===============================  ========  =======  ========  =======
detector devices                 2759.0    67.42    2758.9    52.48
detector loads                   785.2     5.46     823.9     4.68
match and spiral                 95.9      0.08     103.6     0.07
amplifier1 OTA devices           859.2     6.54     965.5     6.43
amplifier1 gate-resistor stacks  1364.6    16.49    1902.3    24.95
amplifier1 hold switches         16.9      0.00     705.6     3.43
amplifier2 OTA devices           307.5     0.84     352.6     0.86
amplifier2 gate-resistor stacks  597.9     3.17     937.5     6.06
amplifier2 hold switches         9.0       0.00     386.2     1.03
comparator                       1.9       0.00     2.2       0.00
bias tree                        8.1       0.00     8.7       0.00
injector                         0.7       0.00     0.6       0.00
50 ohm port                      0.0       0.00     0.0       0.00
other                            0.1       0.00     0.1       0.00
sum of the groups                3360.2    100.00   3808.2    100.00
onoise_total                     3360.2             3808.2
===============================  ========  =======  ========  =======

The uV column is the rms of each group alone, and the shares are of the noise
power. The total at tt equals the noise_uv that ``make demo`` printed at commit
9a56f83 on 2026-12-26 (3360.17 uV), whose testbench has the same circuit at
rest.

The detector's input pair is the largest share at both corners, and its noise
at the comparator hardly moves between them. The gate-resistor stacks take
19.7% of the power at tt and 31.0% at ff_hot, and their noise rises by 39%
(amplifier1) and 57% (amplifier2) from tt to ff_hot. The hold switches, off at
rest, add 4.5% at ff_hot, where they leak onto the gate nodes that the stacks
bias, and nothing at tt. The OTA devices stay near 7.3% at both corners.
amplifier2 weighs far less than amplifier1, whose noise passes through the
second stage's gain of 4 as well. The comparator, bias tree, injector and port
are below 0.001% each.

A first .noise run by device on the extracted core, made before this note and
not recorded in the repository, put the stacks at 17% (tt) and 26% (ff_hot) of
the noise power and the OTAs at 7% and 10%. Here the stacks come out 2.7 and
5.0 points higher, and the OTA devices equal at tt and 2.7 points lower at
ff_hot. With the hold switches counted in the OTAs they are 7.4% and 11.7%. The
grouping and netlist of that run are not known, so the differences are not
traced further. A run that read the device totals of ngspice 45 would be off
for every MOS and rppd (previous section).

The budget holds at rest, with the carrier off. During a high chip the detector
pair carries more current, and the noise there is not covered by this run.
