startup: supply ramp from zero until the chain and dout settle

.include ../cells/receiver.spice

* supply and bench current ramp together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 1u)
riref vdd iref 100meg

* rf port idle
rport pad 0 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

.control
save v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)
tran 200n 1.5m 0 500n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2)
.endc

.end
