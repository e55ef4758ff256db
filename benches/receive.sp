receive: 12-chip manchester burst at -40 dbm through the whole receiver

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.32 mV open circuit is 3.16 mV peak, -40 dBm, into a matched 50 ohm load
venv env 0 pwl(0 0 0.30u 0 0.31u 1 1.30u 1 1.31u 0 2.30u 0 2.31u 1 3.30u 1 3.31u 0 5.30u 0 5.31u 1
+ 7.30u 1 7.31u 0 9.30u 0 9.31u 1 10.30u 1 10.31u 0 11.30u 0 11.31u 1 12.30u 1 12.31u 0)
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

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

* trapezoidal integration for the rf transient: gear damps the 2.45 GHz resonance of the match
* at 25 ps steps and reads the step about 5% low, where trap at 40 ps is within 1% of 8 ps steps.
* Under the carrier trap's own error control keeps the steps near 25 ps, and a scratch run without
* a maximum step read the step 0.3% off one at 40 ps, so none is set and the steps between the
* chips grow to 1 ns. reltol=2e-4 as in the trip bench.
.control
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg
print onoise_total > noise.txt
save v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) vdd#branch
option method=trap reltol=2e-4
tran 1n 13.3u
linearize
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata receive.dat v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) idd
.endc

.end
