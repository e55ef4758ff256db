* test injector: steers a mirrored current between the detector node and a dummy

.subckt injector test_en inject outp vbi vdd vss

* switch drive, steering only while test_en is high
* minimum-size gates keep their load on the kit buffers small
xmna1 nand_out inject mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmna2 mid test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpa1 nand_out inject vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpa2 nand_out test_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmni steer nand_out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpi steer nand_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* current source, about 0.03 of the detector branch
* the long channel puts its threshold below that of the l=1u vbi diode, so its
* share of the detector current falls with temperature as the rf step does
xmsrc tail vbi vss vss sg13_lv_nmos w=5u l=8u ng=1

* steering pair, small and equal so that their charge on outp stays well under the step
xmsw outp steer tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmdum vdd nand_out tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends injector
