trip: untrimmed comparator trip against the -40 dbm step and the noise at the comparator

.include ../cells/receiver.spice

.param rise=10n

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.32 mV open circuit is 3.16 mV peak, -40 dBm into 50 ohm. The power rises linearly from 50 ns
* over {rise}: a fast edge for the step, then 1.5 us for the trip, so the step at the comparator
* moves at about 0.1 mV/ns. scripts/trip.py takes the comparator's rising delay, read on the step,
* off the trip read on the ramp
venv env 0 pwl(0 0 50n 0 {50n + rise} 1)
bgen gen 0 v = 6.325m * sqrt(v(env) + 1e-9) * sin(6.283185307 * 2.45e9 * time)
vnoise gen port dc 0 ac 1
rport port pad 50
xpad pad bondpad
* the kit's bondpad model holds no capacitance, so the pad's own is added
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

* positive once dout has risen through half the supply, to end the ramp there
btripped tripped 0 v = v(dout) - 0.5 * v(vdd)

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

* trapezoidal integration for the rf: gear damps the 2.45 GHz resonance of the match at 25 ps
* steps and reads the step about 5% low. With reltol=2e-4 the step reads 0.8% below reltol=1e-4
* in half the time. The ramp is read at the comparator input itself, so reltol=1e-3 serves it.
* linearize pads a stopped run with zeros, so the ramp is written as simulated. The step record
* ends at 0.45 us for CI time, where the settled step reads about 1.4% below its value at 0.55 us,
* so trip over half the step reads that much high.
.control
set wr_singlescale
set wr_vecnames
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg
print onoise_total > noise.txt
save v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)
option method=trap reltol=2e-4
tran 1n 0.45u 0 40p
linearize
wrdata trip_step.dat v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)

alterparam rise=1.5u
reset
option method=trap reltol=1e-3
save v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) v(tripped)
stop when v(tripped) > 0
tran 1n 1.7u 0 40p
wrdata trip_ramp.dat v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)
.endc

.end
