inject: -40 dbm rf step against the injected step at the comparator input

.include ../cells/receiver.spice

* first pass: rf step in receive mode; second pass: injected step in test mode
.param rf_on=1 test_on=0

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.32 mV open circuit is 3.16 mV peak, -40 dBm, into a matched 50 ohm load
venv env 0 pwl(0 0 0.2u 0 0.21u {rf_on})
bgen gen 0 v = 6.325m * v(env) * sin(6.283185307e0 * 2.45e9 * time)
rport gen pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins through kit buffers
vten ten_drive 0 dc {test_on * vdd}
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 pulse(0 {test_on * vdd} 0.2u 2n 2n 5u 10u)
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

.save v(env) v(inj_drive) v(xrx.xcore.op2) v(xrx.xcore.on2)

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

* trapezoidal integration for the rf transient: gear damps the 2.45 GHz resonance of the match
* at 25 ps steps and reads the step about 5% low, where trap at 40 ps is within 1% of 8 ps steps
.control
set wr_singlescale
set wr_vecnames

option method=trap
tran 1n 0.95u 0 40p
let vd = v(xrx.xcore.op2) - v(xrx.xcore.on2)
wrdata inject_rf.dat v(env) vd

alterparam rf_on=0
alterparam test_on=1
reset
option method=gear
tran 1n 0.95u 0 5n
let vd = v(xrx.xcore.op2) - v(xrx.xcore.on2)
wrdata inject_test.dat v(inj_drive) vd
.endc

.end
