testmode loop: controller in d_cosim with a digital stand-in for the receive chain

.param vdd=1.2

* tester pins
vclk clk_pin 0 pulse(0 {vdd} 31.25n 2n 2n 29.25n 62.5n)
vrst rst_pin 0 pwl(0 0 0.5u 0 0.502u {vdd})
vstart start_pin 0 pwl(0 0 1u 0 1.002u {vdd} 1.1u {vdd} 1.102u 0)
vten ten_pin 0 dc {vdd}
vready ready_pin 0 pwl(0 0 0.8u 0 0.802u {vdd})
abridge [clk_pin rst_pin ten_pin start_pin ready_pin] [clk rst_n ten start ready] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* delay[4:0] = 12
ad4 d4 low
ad3 d3 high
ad2 d2 high
ad1 d1 low
ad0 d0 low
.model high d_pullup load=1f
.model low d_pulldown load=1f

.model controller d_cosim simulation="$ROOT/build/rtl/controller.so" delay=1n
actrl [clk rst_n ten start ready d4 d3 d2 d1 d0 dout_d] [inject_d done sout strobe] controller

* chain stand-in, 4.8 and 5.6 clock cycles
achain inject_d dout_d chain
.model chain d_buffer rise_delay=300n fall_delay=350n

.control
tran 10n 300u
eprvcd clk done sout strobe > testmode.vcd
.endc
.end
