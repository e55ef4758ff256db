longburst: 254-chip test-mode burst with the comparator input saved, and the static trip of a comparator sample

.include ../cells/receiver.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf port idle
rport pad 0 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* tester pins: reset, start and test_en
vrst rst_pin 0 pwl(0 0 0.5u 0 0.502u {vdd})
vstart start_pin 0 pwl(0 0 1u 0 1.002u {vdd} 1.1u {vdd} 1.102u 0)
vten ten_drive 0 dc {vdd}
xbten test_en ten_drive vdd 0 sg13g2_buf_1

* 16 MHz tester clock
vosc osc_control 0 dc 1
aclk osc_control clk tester_clock
.model tester_clock d_osc cntl_array=[0 2] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=180
+ rise_delay=100p fall_delay=100p

* pins into the controller
abridge_in [rst_pin test_en start_pin ready dout] [rst_n ten start ready_logic dout_sampled] to_logic
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=100p fall_delay=100p

* delay[4:0] = 12
ad4 d4 logic_low
ad3 d3 logic_high
ad2 d2 logic_high
ad1 d1 logic_low
ad0 d0 logic_low
.model logic_high d_pullup load=1f
.model logic_low d_pulldown load=1f

.model controller d_cosim simulation="$ROOT/build/rtl/controller.so" delay=1n
actrl [clk rst_n ten start ready_logic d4 d3 d2 d1 d0 dout_sampled] [inject_logic done sout strobe] controller

abridge_out [inject_logic] [inj_drive] to_pin
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=1n t_fall=1n input_load=1f
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

* comparator sample on its own bias block
* the comparator inside the receiver cannot be driven from the deck, so this sample draws
* its own mismatch from the same distribution; the slow triangle reads its static trips.
* With the extracted core the comparator subcircuit still comes from the schematic that
* receiver.spice includes through core.spice, since only the core subcircuit is replaced
iref_probe vdd iref_probe dc 1u
xbias_probe iref_probe 0 vbg_probe vbn1_probe vbn2_probe vbr_probe vbc_probe vbi_probe hold_probe
+ ready_probe vdd 0 bias
vdiff diff 0 pwl(0 -30m 10u -30m 150u 110m 290u -30m)
* inp copies op2, which stays within a millivolt of rest through the burst, and inn sits
* the triangle below it as on2 sits below op2 under the chips, so the sample works at the
* common mode of the comparator in the chain at every corner.
* The copy fades in over the first 2 us from a fixed level, because a sample tied to op2 in
* the operating point stopped the dc solution for 2 of 30 seeds at ff_hot
bcommon inp_probe 0 v = vdd - 0.3 + (v(xrx.xcore.op2) - vdd + 0.3) * min(time / 2e-6, 1)
edrive inn_probe inp_probe diff 0 -1
xcmp_probe inp_probe inn_probe dout_probe vbc_probe hold_probe vdd 0 comparator
xw_probe dout_probe 0 cparasitic c=15f
xload_probe out_probe dout_probe vdd 0 sg13g2_buf_1

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0 v(xbias_probe.timer)=1 v(hold_probe)=0

.control
save v(inject) v(xrx.xcore.op1) v(xrx.xcore.on1) v(xrx.xcore.op2) v(xrx.xcore.on2) v(dout) v(diff) v(dout_probe)
tran 10n 300u 0 10n
eprvcd clk done sout strobe > testmode.vcd
linearize
set wr_singlescale
set wr_vecnames
wrdata longburst.dat v(inject) v(xrx.xcore.op1) v(xrx.xcore.on1) v(xrx.xcore.op2) v(xrx.xcore.on2) v(dout) v(diff) v(dout_probe)
.endc

.end
