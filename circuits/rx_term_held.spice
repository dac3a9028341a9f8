* rx_term_held: rx_term for the lane, ODT leg gates held at the levels their predrivers drive
.subckt rx_term pad core odt_en odt_long pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss

* This defines rx_term under the same name and ports, so rx_dq and strobe_path take it as they
* are when a deck includes this file in place of rx_term.spice. Never include both.

* pad and ESD
XPAD pad core vddq vss pad_esd

* In a lane run the enables and codes are tie nets and the predrivers never switch. A predriver
* with d high pulls a pull-up gate to vss when its enable and code bit are both high, holds it at
* vdd otherwise, and holds every pull-down gate at vss. The gate wire estimates would sit on these
* ideal sources, so they are left out.

* ODT leg 0
BG0_5 leg0_pu_g5 vss v = (v(odt_en, vss) > v(vdd, vss) / 2 && v(pu_code5, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG0_4 leg0_pu_g4 vss v = (v(odt_en, vss) > v(vdd, vss) / 2 && v(pu_code4, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG0_3 leg0_pu_g3 vss v = (v(odt_en, vss) > v(vdd, vss) / 2 && v(pu_code3, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG0_2 leg0_pu_g2 vss v = (v(odt_en, vss) > v(vdd, vss) / 2 && v(pu_code2, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG0_1 leg0_pu_g1 vss v = (v(odt_en, vss) > v(vdd, vss) / 2 && v(pu_code1, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG0_0 leg0_pu_g0 vss v = (v(odt_en, vss) > v(vdd, vss) / 2 && v(pu_code0, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
XLEG0 pad leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 vss vss vss vss vss vss vddq vss drv_leg

* ODT legs 1 to 4
BG14_5 legs_pu_g5 vss v = (v(odt_long, vss) > v(vdd, vss) / 2 && v(pu_code5, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG14_4 legs_pu_g4 vss v = (v(odt_long, vss) > v(vdd, vss) / 2 && v(pu_code4, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG14_3 legs_pu_g3 vss v = (v(odt_long, vss) > v(vdd, vss) / 2 && v(pu_code3, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG14_2 legs_pu_g2 vss v = (v(odt_long, vss) > v(vdd, vss) / 2 && v(pu_code2, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG14_1 legs_pu_g1 vss v = (v(odt_long, vss) > v(vdd, vss) / 2 && v(pu_code1, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
BG14_0 legs_pu_g0 vss v = (v(odt_long, vss) > v(vdd, vss) / 2 && v(pu_code0, vss) > v(vdd, vss) / 2) ? 0 : v(vdd, vss)
XLEG14 pad legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 vss vss vss vss vss vss vddq vss drv_leg m=4

* legs to pad
CLEGS pad vss 10f ; wire estimate, 80 um bus from five legs to the pad

.ends rx_term
