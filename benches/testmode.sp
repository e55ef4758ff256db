testmode: controller in d_cosim sends 127 prbs-7 bits through the injector and counts errors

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
* the clock reaches only the controller, so it is made on the digital side. A
* pulse source and bridge force four breakpoints a period and took 5.4 min at tt
vosc osc_control 0 dc 1
aclk osc_control clk tester_clock
.model tester_clock d_osc cntl_array=[0 2] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=180
+ rise_delay=100p fall_delay=100p

* pins into the controller
abridge_in [rst_pin test_en start_pin ready dout] [rst_n ten start ready_logic dout_sampled] to_logic
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=100p fall_delay=100p

* delay[4:0] = 12, the sample 750 ns into each chip
* at tt dout follows inject by 130 to 350 ns
ad4 d4 logic_low
ad3 d3 logic_high
ad2 d2 logic_high
ad1 d1 logic_low
ad0 d0 logic_low
.model logic_high d_pullup load=1f
.model logic_low d_pulldown load=1f

.model controller d_cosim simulation="$ROOT/build/rtl/controller.so" delay=1n
actrl [clk rst_n ten start ready_logic d4 d3 d2 d1 d0 dout_sampled] [inject_logic done sout strobe] controller

* controller output through a kit buffer
abridge_out [inject_logic] [inj_drive] to_pin
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=1n t_fall=1n input_load=1f
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver
xload dout_load dout vdd 0 sg13g2_buf_1

.save v(dout)

* operating point started from the state after power-up, timer charged and hold released;
* without it the operating point of some seeds converged only by ngspice's transient fallback
.nodeset v(xrx.xbias.timer)=1 v(xrx.hold)=0

.control
tran 10n 300u 0 10n
eprvcd clk done sout strobe > testmode.vcd
.endc

.end
