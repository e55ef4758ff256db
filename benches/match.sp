match bench: input reflection and match gain of the receiver
.include ../cells/receiver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* rf port and pad
* the kit's bondpad model is empty, so the pad capacitance is an estimate
* for an 80 um pad on TopMetal2 and TopMetal1 over field oxide
vport port 0 dc 0 ac 1 portnum 1 z0 50
xpad port bondpad
xcpad port 0 cparasitic c=50f

* terminated second port, only so that wrs2p can write a two-port file
vdummy dummy 0 dc 0 ac 0 portnum 2 z0 50
rdummy dummy 0 50

* bench current, 1 uA with 100 Mohm of output resistance
iiref vdd iref dc 1u
riref vdd iref 100meg

* test mode off
vtest_en test_en_drive 0 dc 0
vinject inject_drive 0 dc 0
xbuf_test_en test_en test_en_drive vdd 0 sg13g2_buf_1
xbuf_inject inject inject_drive vdd 0 sg13g2_buf_1

xrx port iref test_en inject dout ready vdd 0 receiver

.control
sp lin 501 2.2G 2.7G
let Rbase = 50
wrs2p match.s2p

* 1 MHz grid, so index 242 is 2.442 GHz
ac lin 501 2.2G 2.7G
let match_gain_db = db(mag(v(xrx.rfg)) / 0.5)
let centre = frequency[242]
if abs(centre - 2.442e9) > 1e3
  echo "error: gain frequency grid moved"
  quit 1
end
let match_gain_db = match_gain_db[242]
print match_gain_db
.endc
.end
