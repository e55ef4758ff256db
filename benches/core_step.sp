core_step: -40 dbm step at the comparator of the drawn core over its noise, through the match and the bias tree

.include ../cells/core.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad, a fast power edge at 50 ns
* 6.32 mV open circuit is 3.16 mV peak, -40 dBm into 50 ohm
venv env 0 pwl(0 0 50n 0 60n 1)
bgen gen 0 v = 6.325m * v(env) * sin(6.283185307 * 2.45e9 * time)
vnoise gen port dc 0 ac 1
rport port pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* the receiver without its injector, test mode off
vten test_en 0 0
xmatch pad rfg vbg 0 match
xl rfg vbg 0 spiral
xcore rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd 0 core
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd 0 bias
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
xw_hold hold 0 cparasitic c=10f

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xbias.timer)=1 v(hold)=0

* trapezoidal integration for the rf step, as in the trip bench
.control
set wr_singlescale
set wr_vecnames
noise v(xcore.op2, xcore.on2) vnoise dec 20 10k 2meg
print onoise_total > noise.txt
save v(env) v(dout) v(xcore.op2) v(xcore.on2) v(vdd)
option method=trap reltol=2e-4
tran 1n 0.55u 0 40p
linearize
wrdata core_step.dat v(env) v(dout) v(xcore.op2) v(xcore.on2) v(vdd)
.endc

.end
