demo: 4-chip burst at -40 dbm through the whole receiver

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.32 mV open circuit is 3.16 mV peak, -40 dBm, into a matched 50 ohm load.
* Chips 1 0 0 1. Each microsecond of carrier costs about 90 s of CPU time, and with a third high
* chip (1 0 0 1 1) the whole target took 4.6 to 4.9 minutes, too close to its limit of 5
venv env 0 pwl(0 0 0.30u 0 0.31u 1 1.30u 1 1.31u 0 3.30u 0 3.31u 1 4.30u 1 4.31u 0)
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

* operating point after power-up, timer charged and hold released, as in the receive bench
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

* integration and tolerance of the receive bench. In scratch runs of a 7-chip burst the step read
* 14% low at reltol=1e-3 and 4% low at 5e-4. The run ends 0.95 us after the last chip, past the
* latency limit and half a chip, as the receive script requires
.control
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg
print onoise_total > noise.txt
save v(env) v(dout) v(xrx.outp) v(xrx.xcore.outn) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) vdd#branch
option method=trap reltol=2e-4
tran 1n 5.25u
linearize
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata demo.dat v(env) v(dout) v(xrx.outp) v(xrx.xcore.outn) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) idd
.endc

.end
