loop_break: explicit double-injection break at each amplifier ota output

.include ../build/loop_break/receiver_break.spice

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf port terminated, no rf
rport port 0 50
rpad port pad 1m
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

xrx pad iref test_en inject dout ready vdd 0 receiver_break
xload dout_load dout vdd 0 sg13g2_buf_1

* each break in turn: a unit voltage injection, then a unit current injection
.control
set wr_singlescale
set wr_vecnames
op

alter @v.xrx.xcore.xa1.vbreak_a1p[acmag] = 1
ac dec 40 100k 1g
wrdata break_a1p_v.dat v(xrx.xcore.xa1.outp_ota) v(xrx.xcore.op1)
alter @v.xrx.xcore.xa1.vbreak_a1p[acmag] = 0
alter @i.xrx.xcore.xa1.ibreak_a1p[acmag] = 1
ac dec 40 100k 1g
wrdata break_a1p_i.dat i(v.xrx.xcore.xa1.vbreak_a1p)
alter @i.xrx.xcore.xa1.ibreak_a1p[acmag] = 0

alter @v.xrx.xcore.xa1.vbreak_a1n[acmag] = 1
ac dec 40 100k 1g
wrdata break_a1n_v.dat v(xrx.xcore.xa1.outn_ota) v(xrx.xcore.on1)
alter @v.xrx.xcore.xa1.vbreak_a1n[acmag] = 0
alter @i.xrx.xcore.xa1.ibreak_a1n[acmag] = 1
ac dec 40 100k 1g
wrdata break_a1n_i.dat i(v.xrx.xcore.xa1.vbreak_a1n)
alter @i.xrx.xcore.xa1.ibreak_a1n[acmag] = 0

alter @v.xrx.xcore.xa2.vbreak_a2p[acmag] = 1
ac dec 40 100k 1g
wrdata break_a2p_v.dat v(xrx.xcore.xa2.outp_ota) v(xrx.xcore.op2)
alter @v.xrx.xcore.xa2.vbreak_a2p[acmag] = 0
alter @i.xrx.xcore.xa2.ibreak_a2p[acmag] = 1
ac dec 40 100k 1g
wrdata break_a2p_i.dat i(v.xrx.xcore.xa2.vbreak_a2p)
alter @i.xrx.xcore.xa2.ibreak_a2p[acmag] = 0

alter @v.xrx.xcore.xa2.vbreak_a2n[acmag] = 1
ac dec 40 100k 1g
wrdata break_a2n_v.dat v(xrx.xcore.xa2.outn_ota) v(xrx.xcore.on2)
alter @v.xrx.xcore.xa2.vbreak_a2n[acmag] = 0
alter @i.xrx.xcore.xa2.ibreak_a2n[acmag] = 1
ac dec 40 100k 1g
wrdata break_a2n_i.dat i(v.xrx.xcore.xa2.vbreak_a2n)
.endc

.end
