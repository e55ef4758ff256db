model_step: -40 and -50 dbm steps at the comparator input through the whole receiver, against which the model is compared

.param power_dbm=-40

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad, a fast power edge at 50 ns
* open-circuit amplitude twice the port's peak, 3.16 mV at -40 dBm into 50 ohm
venv env 0 pwl(0 0 50n 0 60n 1)
bgen gen 0 v = 2 * sqrt(100 * 1e-3 * pwr(10, power_dbm / 10)) * v(env) * sin(6.283185307 * 2.45e9 * time)
rport gen pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

* operating point started from the state after power-up, timer charged and hold released
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

* trapezoidal integration for the rf, as in the trip bench
.control
set wr_singlescale
set wr_vecnames
save v(env) v(xrx.xcore.op2) v(xrx.xcore.on2)
option method=trap reltol=2e-4
tran 1n 0.55u 0 40p
linearize
wrdata step_40dbm.dat v(env) v(xrx.xcore.op2) v(xrx.xcore.on2)

alterparam power_dbm=-50
reset
save v(env) v(xrx.xcore.op2) v(xrx.xcore.on2)
tran 1n 0.55u 0 40p
linearize
wrdata step_50dbm.dat v(env) v(xrx.xcore.op2) v(xrx.xcore.on2)
.endc

.end
