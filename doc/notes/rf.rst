RF front end
============

The front end is an L-match that takes passive voltage gain from a modelled
spiral inductor, followed by a pseudo-differential square-law detector in weak
inversion. RF from the pad passes the series MIM capacitor Cs to the detector
gate rfg. The spiral returns rfg to vbg, which is bypassed to vss, so the spiral
is a shunt inductor at RF and carries the detector gate bias at DC.

Spiral model
------------

``spiral/generate.py`` reads ``spiral/spiral.toml`` and writes the lumped
two-port ``spiral p1 p2 sub``: L and Rs in series between the ports, Cp across
them, and Cox/2 followed by Rsub in parallel with Csub from each port to sub.
The equations are those of "Spiral Inductor Design" (ELEC-853 course wiki page),
sections Inductance, Ohmic Resistance, Capacitances, Substrate and Patterned
ground shields. The inductance is the modified Wheeler expression of S. Mohan et
al., Simple Accurate Expressions for Planar Spiral Inductances, IEEE JSSC,
October 1999. The metal and oxide figures come from the SG13G2 Process
Specification (Rev. 1.2), section 2.13 for the TopMetal2 sheet resistance and its
temperature coefficient, and section 2.16 Layer Thickness Values for the stack.

Rs is evaluated with the skin depth at 2.45 GHz and carries tc1 = 3800 ppm/K, so
the corner temperature moves it. The patterned poly shield is modelled as a
smaller Co (1e-3 instead of 5e-3 fF/um2), and Cox is taken down to the top of
the poly. The model is kept outside the drawn core, since the kit has no
inductor model and extraction gives no inductance.

===================  ==========================================
Parameter            Value
===================  ==========================================
Shape                square, 4.5 turns on TopMetal2
Outer diameter       240 um
Width, spacing       8 um, 3 um
Inner diameter       147 um
L                    6.94 nH
Rs (27 C)            9.69 ohm
Cp                   3.6 fF
Cox/2 per port       45.1 fF
Rsub, Csub per port  718 ohm, 13.9 fF
Q at 2.45 GHz        8.01 (Im Z11 over Re Z11, port 2 grounded)
Self-resonance       15.0 GHz
===================  ==========================================

The committed ``spiral/spiral.spice`` must equal a fresh build byte for byte
(``make spiral`` writes ``build/spiral/spiral.spice``).

Match
-----

============  =========================================  ==============================
Device        Size                                       Purpose
============  =========================================  ==============================
xcs           cap_cmim 15 x 15 um (0.34 pF)              series capacitor
xl            spiral                                     shunt inductor to vbg
xmtrim        sg13_lv_pmos w=43.2u l=1u ng=4             shunt trim at rfg, about 140 fF
xcb1 to xcb4  cap_cmim 60 x 60 um each (21.6 pF in all)  vbg bypass
============  =========================================  ==============================

The shunt capacitance at rfg is about 0.32 pF: the detector gate (124 to 132 fF
over the corners), the trim, the spiral (49 fF) and the 3 fF route. No MIM sits
in the shunt. The trim is a PMOS with source, drain and well at vss and its gate
at rfg, so it is accumulated at the 0.13 to 0.27 V gate bias.

The MIM corners move Cs by 10%, which detunes the series reactance by about
19 ohm and shifts the dip by about 2.5%. The MOS corners move the shunt much
less, so they hardly offset it. The match is therefore centred between the
ss_cold and ff_hot dips rather than on the tt dip.

Detector
--------

======  ===========================================  ================================
Device  Size                                         Purpose
======  ===========================================  ================================
xmsig   sg13_lv_nmos w=40u l=1u ng=8                 square-law device, RF on the gate
xmrep   sg13_lv_nmos w=40u l=1u ng=8                 replica at vbg
xrsig   rppd w=1u l=61u b=4 (79.7 kohm)              load of outp
xrrep   rppd w=1u l=61u b=4                          load of outn
xcsig   cap_cmim 14 x 14 um (0.30 pF)                RF filter at outp
xcrep   cap_cmim 14 x 14 um                          RF filter at outn
======  ===========================================  ================================

Each device is 8 units against the 2-unit vbg diode at 1.25 uA. The drains sit
at 0.5 to 0.7 V while the diode sits at vbg (0.13 to 0.27 V), and at l=1u the
drain-induced barrier lowering of this device is strong. Each branch therefore
carries about 7.3 uA at tt rather than 5 uA, and its output resistance (about
180 kohm) lowers the node resistance to about 55 kohm. The step over rms noise
does not depend on the load value, because both scale with the node resistance.

Results
-------

Match bench, ``signoff sim signoff/trewur.toml match --corner CORNER -j 1``,
run of 2026-12-25, with the amplifier, comparator, bias and injector cells as
they stood in the working tree on that day. The crossings were run once, outside
CI, with the same deck on a scratch configuration holding the extra corners.

=========================================  ============  =============
Corner                                     S11 (dB)      Gain (dB)
=========================================  ============  =============
tt                                         -17.02        12.40
ss_cold                                    -10.05        12.57
ff_hot                                     -10.23        11.72
ss MOS, bcs passives, 1.08 V, 0 C          -8.30         12.46
ff MOS, wcs passives, 1.32 V, 70 C         -10.15        11.73
ff MOS, bcs passives, 1.08 V, 70 C         -10.22        11.72
ss MOS, wcs passives, 1.32 V, 0 C          -10.05        12.57
=========================================  ============  =============

S11 is the worst point from 2.400 to 2.4835 GHz, and the gain is taken at
2.442 GHz from the incident port voltage to rfg. The crossing with ss MOS and
bcs passives has the least margin against the specification's -8 dB.

The detector figures below come from the block testbenches of the model (Model
parameters note), on the extracted core with the match, bias, injector and
spiral on their schematics and amplifier1 as the detector's load, in the run of
2026-12-25 at commit 3bf888a (``signoff sim build/scratch/blocks.toml blocks
--corner tt,ss_cold,ff_hot -j 3``, a scratch configuration that includes
signoff/trewur.toml and adds the command bench of model/parameters.py). The
step is the fall of outp - outn over the last 0.15 us of 0.5 us of a -40 dBm
carrier at 2.45 GHz, and the -50 dBm step that of the last 0.1 us of 0.35 us.
The noise is integrated from .noise over 10 kHz to 2 MHz at outp - outn, flicker
included, with the port terminated in 50 ohm.

=======  ==========  ==========  ==========  ==========  ==============  ==========
Corner   Gate (mV)   Step (mV)   -50 dBm     Pole (MHz)  Noise (uV rms)  outp (V)
                                 step (mV)
=======  ==========  ==========  ==========  ==========  ==============  ==========
tt       13.21       11.06       1.121       3.60        175             0.614
ss_cold  13.38       12.41       1.255       3.13        171             0.529
ff_hot   12.31       8.21        0.832       4.19        180             0.703
=======  ==========  ==========  ==========  ==========  ==============  ==========

Gate is the match gain at 2.45 GHz, from an AC analysis at the operating point,
times the 3.16 mV port amplitude of -40 dBm. The pole is the -3 dB frequency of
outp - outn for a current into outp. The two steps keep a ratio of 9.87 to 9.89,
a square law with an exponent of 1.99. A first cut of this table, from scratch
decks of the match and detector alone with 0.25 pF for each amplifier1 input,
read a 59 ns rise time at tt, about a 6 MHz pole. With amplifier1 itself as the
load the pole is 3.6 MHz. In one of those scratch .noise runs a lone rppd of the
load size gave exactly 4kTR, so the poly loads do make noise.

Design failures met
-------------------

Band edges at the MIM corners
  With a 7.9 nH spiral the ff_hot corner reached only -8.2 dB, because the
  10% MIM shift detunes a high-Q L-section. The spiral was reduced to 6.9 nH and
  the match was centred between the ss_cold and ff_hot dips. A 6.4 nH spiral was
  also tried, and gained no margin while it cost 0.3 dB of gain.

Shunt capacitance short at rfg
  The detector gate and the spiral give about 0.18 pF, short of the 0.32 pF that
  6.9 nH needs at Q of 8. A PMOS in accumulation was added at rfg, since a MIM
  there would move with Cs and double the detuning.

Finger count of the trim
  One 34.5 um finger gave 140 fF, but three fingers of the same total width
  gave 112 fF, and the dip moved by 55 MHz. The trim was resized with four
  fingers, which also keeps the gate resistance low.

Detector current above 5 uA
  The 8 to 2 unit ratio gives 7.3 uA per branch at tt because the drains sit far
  above the diode voltage. The step at tt is 11.1 mV rather than 13 mV, while
  the noise stays below 220 uV at every corner (detector table above).

Touchstone output of a one-port
  wrs2p writes only two-port files, so the bench carries a second port that is
  terminated in 50 ohm and connected to nothing else. S21, S12 and S22 are zero
  in the file.

CPU time
--------

The match bench takes 2.2 s of CPU at tt (``/usr/bin/time`` around the
``signoff sim`` command above, ngspice and the post script included).
