* rx_term: receive pad with five pull-up legs as switchable ODT
.subckt rx_term pad core odt_en odt_long pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss

* pad and ESD
XPAD pad core vddq vss pad_esd

* Leg 0 is on in both settings (odt_en), legs 1 to 4 only in the long one (odt_long).
* Legs 1 to 4 share one enable, so they are one instance with m=4: exactly four
* parallel pairs, at a quarter of the simulation cost. The legs are pull-up only
* here, so their pull-down codes are tied low.

* ODT leg 0
XPRE0 vdd odt_en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vdd vss predriver
XLEG0 pad leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vddq vss drv_leg
CPUG0 leg0_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger

* ODT legs 1 to 4
XPRE14 vdd odt_long pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vdd vss predriver m=4
XLEG14 pad legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vddq vss drv_leg m=4
CPUG14 legs_pu_g5 vss 24f ; wire estimate, four 40 um gate routes to the largest fingers

* legs to pad
CLEGS pad vss 10f ; wire estimate, 80 um bus from five legs to the pad

.ends rx_term
