loop: return ratio of all four amplifier otas in the whole receiver

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf port terminated, no rf
rport port 0 50
rpad port pad 1m
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

* small-signal probe currents into the detector outputs, one at a time
* outp excites the amplifier1 ota on outp and the amplifier2 ota on op1 (output on2);
* outn excites the other two (on1, and op2)
iprobe_p 0 xrx.outp dc 0 ac 1n
iprobe_n 0 xrx.xcore.outn dc 0 ac 0

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 100k 10g
wrdata loop_p.dat v(xrx.outp) v(xrx.xcore.op1) v(xrx.xcore.on2)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1n
ac dec 40 100k 10g
wrdata loop_n.dat v(xrx.xcore.outn) v(xrx.xcore.on1) v(xrx.xcore.op2)
.endc

.end
