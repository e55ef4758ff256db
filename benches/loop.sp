loop: return ratio of both amplifier stages in the whole receiver

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf port terminated, no rf
rport port 0 50
rpad port pad 1m
xpad pad bondpad

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

* small-signal probe current into the detector output
* it excites the amplifier1 half on outp and, through it, the amplifier2 half on on2
iprobe 0 xrx.outp dc 0 ac 1n

.control
op
ac dec 40 100k 10g
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(xrx.outp) v(xrx.xcore.op1) v(xrx.xcore.on2)
.endc

.end
