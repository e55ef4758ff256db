blocks detector: gate amplitude behind the match and detector step at -50 and -40 dbm, amplifier1 as the load

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.325 mV open circuit is 3.16 mV peak at the port, -40 dBm into 50 ohm; -50 dBm (0.3162 of the
* amplitude) from 50 ns to 0.4 us, then -40 dBm to the end
venv env 0 pwl(0 0 50n 0 60n 0.3162278 0.4u 0.3162278 0.41u 1 0.9u 1)
bgen gen 0 v = 6.325m * v(env) * sin(6.283185307 * 2.45e9 * time)
rport gen pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

* the receiver's blocks as cells/receiver.spice joins them
xmatch pad rfg vbg 0 match
xl rfg vbg 0 spiral
xcore rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd 0 core
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd 0 bias
xinj test_en inject outp vbi vdd 0 injector
xload dout_load dout vdd 0 sg13g2_buf_1

* wire loads outside the core, as in the receiver
xw_rfg rfg 0 cparasitic c=3f
xw_outp outp 0 cparasitic c=10f
xw_dout dout 0 cparasitic c=15f
xw_vbg vbg 0 cparasitic c=15f
xw_vbn1 vbn1 0 cparasitic c=10f
xw_vbn2 vbn2 0 cparasitic c=10f
xw_vbr vbr 0 cparasitic c=15f
xw_vbc vbc 0 cparasitic c=10f
xw_vbi vbi 0 cparasitic c=10f
xw_hold hold 0 cparasitic c=10f

* operating point started from the state after power-up, timer charged and hold released
.nodeset v(xbias.timer)=1 v(hold)=0

* trapezoidal integration for the rf as in the receive bench; the carrier holds the steps near 30 ps
.control
set wr_singlescale
set wr_vecnames
save v(env) v(rfg) v(outp) v(xcore.outn)
option method=trap reltol=2e-4
tran 1n 0.9u
wrdata detector.dat v(env) v(outp) v(xcore.outn)
wrdata gate.dat v(env) v(rfg)
.endc

.end
