* second baseband stage, gain 4, outputs crossed: outp follows -4 inn

.subckt amplifier2 inp inn outp outn vbn vbr hold vdd vss

* ota driven by inn, drives outp
* 4-unit nmos, four times the vbn diode, 1.0 uA
* the cascode holds its drain near 0.2 V, close to the diode's, so the current follows the tree
xmn_p cn_p gn_p vss vss sg13_lv_nmos w=20u l=1u ng=4
xmc_p outp vcas cn_p vss sg13_lv_nmos w=20u l=0.5u ng=4
* 0.1 uA/um, the density of the first stage, so both stages share the resistor bias
xmp_p outp gp_p vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* cin is four unit caps of 18.9 fF, cf is 17.1 fF; the ratio of 4.44 makes up for the finite loop gain
xcin_np gn_p inn cap_cmim w=3.5u l=3.5u
xcin_np2 gn_p inn cap_cmim w=3.5u l=3.5u
xcin_np3 gn_p inn cap_cmim w=3.5u l=3.5u
xcin_np4 gn_p inn cap_cmim w=3.5u l=3.5u
xcf_np gn_p outp cap_cmim w=3.32u l=3.32u
xcin_pp gp_p inn cap_cmim w=3.5u l=3.5u
xcin_pp2 gp_p inn cap_cmim w=3.5u l=3.5u
xcin_pp3 gp_p inn cap_cmim w=3.5u l=3.5u
xcin_pp4 gp_p inn cap_cmim w=3.5u l=3.5u
xcf_pp gp_p outp cap_cmim w=3.32u l=3.32u
* half the cf of the first stage, so twice the resistance
xrn_p gn_p vbr rn_p1 vss sg13_lv_nmos w=1u l=28u ng=1
xrn_p2 rn_p1 vbr rn_p2 vss sg13_lv_nmos w=1u l=28u ng=1
xrn_p3 rn_p2 vbr rn_p3 vss sg13_lv_nmos w=1u l=28u ng=1
xrn_p4 rn_p3 vbr vbn vss sg13_lv_nmos w=1u l=28u ng=1
xrp_p gp_p vrp rp_p1 vdd sg13_lv_pmos w=1u l=28u ng=1
xrp_p2 rp_p1 vrp rp_p2 vdd sg13_lv_pmos w=1u l=28u ng=1
xrp_p3 rp_p2 vrp rp_p3 vdd sg13_lv_pmos w=1u l=28u ng=1
xrp_p4 rp_p3 vrp outp vdd sg13_lv_pmos w=1u l=28u ng=1

* ota driven by inp, drives outn
xmn_n cn_n gn_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xmc_n outn vcas cn_n vss sg13_lv_nmos w=20u l=0.5u ng=4
xmp_n outn gp_n vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xcin_nn gn_n inp cap_cmim w=3.5u l=3.5u
xcin_nn2 gn_n inp cap_cmim w=3.5u l=3.5u
xcin_nn3 gn_n inp cap_cmim w=3.5u l=3.5u
xcin_nn4 gn_n inp cap_cmim w=3.5u l=3.5u
xcf_nn gn_n outn cap_cmim w=3.32u l=3.32u
xcin_pn gp_n inp cap_cmim w=3.5u l=3.5u
xcin_pn2 gp_n inp cap_cmim w=3.5u l=3.5u
xcin_pn3 gp_n inp cap_cmim w=3.5u l=3.5u
xcin_pn4 gp_n inp cap_cmim w=3.5u l=3.5u
xcf_pn gp_n outn cap_cmim w=3.32u l=3.32u
xrn_n gn_n vbr rn_n1 vss sg13_lv_nmos w=1u l=28u ng=1
xrn_n2 rn_n1 vbr rn_n2 vss sg13_lv_nmos w=1u l=28u ng=1
xrn_n3 rn_n2 vbr rn_n3 vss sg13_lv_nmos w=1u l=28u ng=1
xrn_n4 rn_n3 vbr vbn vss sg13_lv_nmos w=1u l=28u ng=1
xrp_n gp_n vrp rp_n1 vdd sg13_lv_pmos w=1u l=28u ng=1
xrp_n2 rp_n1 vrp rp_n2 vdd sg13_lv_pmos w=1u l=28u ng=1
xrp_n3 rp_n2 vrp rp_n3 vdd sg13_lv_pmos w=1u l=28u ng=1
xrp_n4 rp_n3 vrp outn vdd sg13_lv_pmos w=1u l=28u ng=1

* cascode gate, two low-density diodes above vss fed from the replica
xmcp vcas vx vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xmct vcas vcas vcb vss sg13_lv_nmos w=1u l=4u ng=1
xmcb vcb vcb vss vss sg13_lv_nmos w=1u l=4u ng=1

* gate bias of the pmos feedback resistors
xmx vx vx vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xmr vrp vrp vx vdd sg13_lv_pmos w=40u l=1u ng=8
* vbn2 runs at 2/3 the density of vbn1, hence the shorter sink
xms vrp vbn vss vss sg13_lv_nmos w=1u l=5u ng=1

* start-up hold
* far from rest the gate resistors pass only tens of pA, so while hold is high the nmos gates
* are tied to vbn and the pmos gates to the outputs, and each ota sits at its rest level
xmhp holdb hold vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xmhn holdb hold vss vss sg13_lv_nmos w=0.15u l=1u ng=1
* short switches, since their leakage at ff_hot adds to the gate resistors
xksn_p gn_p hold vbn vss sg13_lv_nmos w=0.15u l=0.3u ng=1
xksn_n gn_n hold vbn vss sg13_lv_nmos w=0.15u l=0.3u ng=1
xksp_p gp_p holdb outp vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xksp_n gp_n holdb outn vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends amplifier2
