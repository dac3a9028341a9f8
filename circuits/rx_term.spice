* rx_term: receive pad with five pull-up legs as switchable ODT
.subckt rx_term pad core odt_en4 odt_en3 odt_en2 odt_en1 odt_en0 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss

* pad and ESD
XPAD pad core vddq vss pad_esd

* The legs are pull-up only here, so their pull-down codes are tied low.
* ODT leg 4
XPRE4 vdd odt_en4 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss leg4_pu_g5 leg4_pu_g4 leg4_pu_g3 leg4_pu_g2 leg4_pu_g1 leg4_pu_g0 leg4_pd_g5 leg4_pd_g4 leg4_pd_g3 leg4_pd_g2 leg4_pd_g1 leg4_pd_g0 vdd vss predriver
XLEG4 pad leg4_pu_g5 leg4_pu_g4 leg4_pu_g3 leg4_pu_g2 leg4_pu_g1 leg4_pu_g0 leg4_pd_g5 leg4_pd_g4 leg4_pd_g3 leg4_pd_g2 leg4_pd_g1 leg4_pd_g0 vddq vss drv_leg
CPUG4 leg4_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger
* ODT leg 3
XPRE3 vdd odt_en3 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss leg3_pu_g5 leg3_pu_g4 leg3_pu_g3 leg3_pu_g2 leg3_pu_g1 leg3_pu_g0 leg3_pd_g5 leg3_pd_g4 leg3_pd_g3 leg3_pd_g2 leg3_pd_g1 leg3_pd_g0 vdd vss predriver
XLEG3 pad leg3_pu_g5 leg3_pu_g4 leg3_pu_g3 leg3_pu_g2 leg3_pu_g1 leg3_pu_g0 leg3_pd_g5 leg3_pd_g4 leg3_pd_g3 leg3_pd_g2 leg3_pd_g1 leg3_pd_g0 vddq vss drv_leg
CPUG3 leg3_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger
* ODT leg 2
XPRE2 vdd odt_en2 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss leg2_pu_g5 leg2_pu_g4 leg2_pu_g3 leg2_pu_g2 leg2_pu_g1 leg2_pu_g0 leg2_pd_g5 leg2_pd_g4 leg2_pd_g3 leg2_pd_g2 leg2_pd_g1 leg2_pd_g0 vdd vss predriver
XLEG2 pad leg2_pu_g5 leg2_pu_g4 leg2_pu_g3 leg2_pu_g2 leg2_pu_g1 leg2_pu_g0 leg2_pd_g5 leg2_pd_g4 leg2_pd_g3 leg2_pd_g2 leg2_pd_g1 leg2_pd_g0 vddq vss drv_leg
CPUG2 leg2_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger
* ODT leg 1
XPRE1 vdd odt_en1 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss leg1_pu_g5 leg1_pu_g4 leg1_pu_g3 leg1_pu_g2 leg1_pu_g1 leg1_pu_g0 leg1_pd_g5 leg1_pd_g4 leg1_pd_g3 leg1_pd_g2 leg1_pd_g1 leg1_pd_g0 vdd vss predriver
XLEG1 pad leg1_pu_g5 leg1_pu_g4 leg1_pu_g3 leg1_pu_g2 leg1_pu_g1 leg1_pu_g0 leg1_pd_g5 leg1_pd_g4 leg1_pd_g3 leg1_pd_g2 leg1_pd_g1 leg1_pd_g0 vddq vss drv_leg
CPUG1 leg1_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger
* ODT leg 0
XPRE0 vdd odt_en0 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vss vss vss vss vss vss leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vdd vss predriver
XLEG0 pad leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vddq vss drv_leg
CPUG0 leg0_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger

* legs to pad
CLEGS pad vss 10f ; wire estimate, 80 um bus from five legs to the pad

.ends rx_term
