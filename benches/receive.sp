receive: 12-chip manchester burst at -40 dbm through the whole receiver

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.32 mV open circuit is 3.16 mV peak, -40 dBm, into a matched 50 ohm load
venv env 0 pwl(0 0 1u 0 1.01u 1 2u 1 2.01u 0 3u 0 3.01u 1 4u 1 4.01u 0
+ 6u 0 6.01u 1 8u 1 8.01u 0 10u 0 10.01u 1 11u 1 11.01u 0 12u 0 12.01u 1 13u 1 13.01u 0)
bgen gen 0 v = 6.325m * v(env) * sin(6.283185307e0 * 2.45e9 * time)
vnoise gen port dc 0 ac 1
rport port pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

* trapezoidal integration for the rf transient: gear damps the 2.45 GHz resonance of the match
* at 25 ps steps and reads the step about 5% low, where trap at 40 ps is within 1% of 8 ps steps
.control
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg
print onoise_total > noise.txt
save v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) vdd#branch
option method=trap
tran 1n 14u 0 40p
linearize
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata receive.dat v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) idd
.endc

.end
