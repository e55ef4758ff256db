startup: supply ramps, a late bench current and a supply dip, until the chain and dout settle

.include ../cells/receiver.spice

* supply and bench current
* ramp sets the supply and current ramps, late delays the bench current, dip starts a
* drop to 0.8 V for 100 us, with 10 us edges
.param ramp=10u late=0 dip=1
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip + 10u} 0.8 {dip + 110u} 0.8 {dip + 120u} {vdd})
iref vdd iref pwl(0 0 {late + 1n} 0 {late + ramp} 1u)
riref vdd iref 100meg
* pin capacitance of the bench current, which also keeps the dip edges from stalling ngspice
xciref iref 0 cparasitic c=100f
vbench bench 0 pwl(0 0 {late + 1n} 0 {late + ramp} 1)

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

* each case starts from zero with uic, so the hold sees a real power-up
* trtol=1 keeps the steps short where the supply comes back from the dip, since at the default
* a step of 1 us there failed to converge and the step size collapsed
.option trtol=1
.control
save v(vdd) v(bench) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(ready)
set wr_singlescale
set wr_vecnames

* ramps with the bench current alongside
alterparam ramp=10u
reset
tran 200n 1.6m 0 1u uic
linearize
wrdata startup_ramp10us.dat v(vdd) v(bench) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(ready)
destroy all

alterparam ramp=100u
reset
tran 200n 1.7m 0 1u uic
linearize
wrdata startup_ramp100us.dat v(vdd) v(bench) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(ready)
destroy all

alterparam ramp=1m
reset
tran 200n 2.6m 0 1u uic
linearize
wrdata startup_ramp1ms.dat v(vdd) v(bench) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(ready)
destroy all

* bench current 1 ms after the supply
alterparam ramp=10u
alterparam late=1m
reset
tran 200n 2.6m 0 1u uic
linearize
wrdata startup_late.dat v(vdd) v(bench) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(ready)
destroy all

* dip once the receiver has settled
alterparam late=0
alterparam dip=1.5m
reset
tran 200n 3.2m 0 1u uic
linearize
wrdata startup_dip.dat v(vdd) v(bench) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(ready)
.endc

.end
