trip: untrimmed comparator trip against the -40 dbm step and the noise at the comparator

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* the power ramps up linearly from 0.1 us to 1.6 us and holds 6.32 mV open circuit, -40 dBm into 50 ohm
* a linear power ramp moves the step at a constant 0.1 mV/ns, so the comparator delay adds little to the trip
venv env 0 pwl(0 0 0.1u 0 1.6u 1 2u 1)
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

* trapezoidal integration for the rf transient: gear damps the 2.45 GHz resonance of the match
* at 25 ps steps and reads the step about 5% low, where trap at 40 ps is within 1% of 8 ps steps
.control
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg
print onoise_total > noise.txt
save v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)
option method=trap
tran 1n 2u 0 40p
linearize
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)
.endc

.end
