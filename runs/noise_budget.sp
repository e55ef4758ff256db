noise budget: .noise at the comparator input with every device's share, receive bench at rest

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* 50 ohm port and pad, with the generator's carrier off as before the receive bench's burst
vnoise port 0 dc 0 ac 1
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

* one point a summary writes every device's noise, integrated over the band, to the noise2 plot
.control
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg 1
print onoise_total > noise.txt
print all > noise_devices.txt
.endc

.end
