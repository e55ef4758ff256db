blocks small_signal: match gain, detector pole, stage gains and corners, and the noise at the comparator

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf port terminated in 50 ohm through the pad, as in the receive bench
vgen gen 0 dc 0 ac 0
rport gen pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

* the receiver's blocks as cells/receiver.spice joins them
xmatch pad rfg vbg 0 match
xl rfg vbg 0 spiral
xcore rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd 0 core
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd 0 bias
xinj test_en inject outp vbi vdd 0 injector
xload dout_load dout vdd 0 sg13g2_buf_1

* wire loads outside the core, as in the receiver
xw_rfg rfg 0 cparasitic c=3f
xw_outp outp 0 cparasitic c=10f
xw_dout dout 0 cparasitic c=15f
xw_vbg vbg 0 cparasitic c=15f
xw_vbn1 vbn1 0 cparasitic c=10f
xw_vbn2 vbn2 0 cparasitic c=10f
xw_vbr vbr 0 cparasitic c=15f
xw_vbc vbc 0 cparasitic c=10f
xw_vbi vbi 0 cparasitic c=10f
xw_hold hold 0 cparasitic c=10f

* small-signal current into the detector output, where the signal current of xmsig flows
iprobe 0 outp dc 0 ac 0

* operating point started from the state after power-up, timer charged and hold released
.nodeset v(xbias.timer)=1 v(hold)=0

.control
set wr_singlescale
set wr_vecnames

* noise at the comparator and at the detector, with the default sparse solver
noise v(xcore.op2, xcore.on2) vgen dec 20 10k 2meg
print onoise_total > noise.txt
setplot noise1
wrdata noise_density.dat onoise_spectrum
noise v(outp, xcore.outn) vgen dec 20 10k 2meg
print onoise_total > detector_noise.txt

* match gain at the carrier, 1 V open circuit is 0.5 V at the port
alter @vgen[acmag] = 1
ac lin 1 2.45g 2.45g
let match_gain = mag(v(rfg)) / 0.5
print match_gain > match_gain.txt

* detector output and stage responses to a current at outp
alter @vgen[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let detector = v(outp) - v(xcore.outn)
let first = v(xcore.op1) - v(xcore.on1)
let second = v(xcore.op2) - v(xcore.on2)
wrdata small_signal.dat mag(detector) mag(first) mag(second)
.endc

.end
