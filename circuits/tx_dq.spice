* tx_dq: serializer, five predriver and leg pairs, pad ESD
.subckt tx_dq d0 d1 d2 d3 ck400 ck400b ck800 ck800b en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss

* serializer
Xmux_even d0 d2 ck400 ck400b even vdd vss ser_mux2
Xmux_odd d1 d3 ck400 ck400b odd vdd vss ser_mux2
Xmux_out even odd ck800 ck800b data vdd vss ser_mux2

* serializer wire estimates
Cwire_even even vss 6f ; wire estimate, 30 um
Cwire_odd odd vss 6f ; wire estimate, 30 um
Cwire_data data vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_ck400 ck400 vss 8f ; wire estimate, 40 um to both first-stage muxes
Cwire_ck400b ck400b vss 8f ; wire estimate, 40 um to both first-stage muxes
Cwire_ck800 ck800 vss 4f ; wire estimate, 20 um
Cwire_ck800b ck800b vss 4f ; wire estimate, 20 um

* predrivers
Xpre0 data en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vdd vss predriver
Xpre1 data en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 leg1_pu_g5 leg1_pu_g4 leg1_pu_g3 leg1_pu_g2 leg1_pu_g1 leg1_pu_g0 leg1_pd_g5 leg1_pd_g4 leg1_pd_g3 leg1_pd_g2 leg1_pd_g1 leg1_pd_g0 vdd vss predriver
Xpre2 data en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 leg2_pu_g5 leg2_pu_g4 leg2_pu_g3 leg2_pu_g2 leg2_pu_g1 leg2_pu_g0 leg2_pd_g5 leg2_pd_g4 leg2_pd_g3 leg2_pd_g2 leg2_pd_g1 leg2_pd_g0 vdd vss predriver
Xpre3 data en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 leg3_pu_g5 leg3_pu_g4 leg3_pu_g3 leg3_pu_g2 leg3_pu_g1 leg3_pu_g0 leg3_pd_g5 leg3_pd_g4 leg3_pd_g3 leg3_pd_g2 leg3_pd_g1 leg3_pd_g0 vdd vss predriver
Xpre4 data en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 leg4_pu_g5 leg4_pu_g4 leg4_pu_g3 leg4_pu_g2 leg4_pu_g1 leg4_pu_g0 leg4_pd_g5 leg4_pd_g4 leg4_pd_g3 leg4_pd_g2 leg4_pd_g1 leg4_pd_g0 vdd vss predriver

* control wire estimates
Cwire_en en vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_code5 pu_code5 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_code4 pu_code4 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_code3 pu_code3 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_code2 pu_code2 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_code1 pu_code1 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_code0 pu_code0 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pd_code5 pd_code5 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pd_code4 pd_code4 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pd_code3 pd_code3 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pd_code2 pd_code2 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pd_code1 pd_code1 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pd_code0 pd_code0 vss 20f ; wire estimate, 100 um along the five predrivers

* legs
Xleg0 pad leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vddq vss drv_leg
Xleg1 pad leg1_pu_g5 leg1_pu_g4 leg1_pu_g3 leg1_pu_g2 leg1_pu_g1 leg1_pu_g0 leg1_pd_g5 leg1_pd_g4 leg1_pd_g3 leg1_pd_g2 leg1_pd_g1 leg1_pd_g0 vddq vss drv_leg
Xleg2 pad leg2_pu_g5 leg2_pu_g4 leg2_pu_g3 leg2_pu_g2 leg2_pu_g1 leg2_pu_g0 leg2_pd_g5 leg2_pd_g4 leg2_pd_g3 leg2_pd_g2 leg2_pd_g1 leg2_pd_g0 vddq vss drv_leg
Xleg3 pad leg3_pu_g5 leg3_pu_g4 leg3_pu_g3 leg3_pu_g2 leg3_pu_g1 leg3_pu_g0 leg3_pd_g5 leg3_pd_g4 leg3_pd_g3 leg3_pd_g2 leg3_pd_g1 leg3_pd_g0 vddq vss drv_leg
Xleg4 pad leg4_pu_g5 leg4_pu_g4 leg4_pu_g3 leg4_pu_g2 leg4_pu_g1 leg4_pu_g0 leg4_pd_g5 leg4_pd_g4 leg4_pd_g3 leg4_pd_g2 leg4_pd_g1 leg4_pd_g0 vddq vss drv_leg

* gate wire estimates
Cwire_leg0_pu_g5 leg0_pu_g5 vss 4f ; wire estimate, 20 um
Cwire_leg0_pu_g4 leg0_pu_g4 vss 4f ; wire estimate, 20 um
Cwire_leg0_pu_g3 leg0_pu_g3 vss 4f ; wire estimate, 20 um
Cwire_leg0_pu_g2 leg0_pu_g2 vss 4f ; wire estimate, 20 um
Cwire_leg0_pu_g1 leg0_pu_g1 vss 4f ; wire estimate, 20 um
Cwire_leg0_pu_g0 leg0_pu_g0 vss 4f ; wire estimate, 20 um
Cwire_leg0_pd_g5 leg0_pd_g5 vss 4f ; wire estimate, 20 um
Cwire_leg0_pd_g4 leg0_pd_g4 vss 4f ; wire estimate, 20 um
Cwire_leg0_pd_g3 leg0_pd_g3 vss 4f ; wire estimate, 20 um
Cwire_leg0_pd_g2 leg0_pd_g2 vss 4f ; wire estimate, 20 um
Cwire_leg0_pd_g1 leg0_pd_g1 vss 4f ; wire estimate, 20 um
Cwire_leg0_pd_g0 leg0_pd_g0 vss 4f ; wire estimate, 20 um
Cwire_leg1_pu_g5 leg1_pu_g5 vss 4f ; wire estimate, 20 um
Cwire_leg1_pu_g4 leg1_pu_g4 vss 4f ; wire estimate, 20 um
Cwire_leg1_pu_g3 leg1_pu_g3 vss 4f ; wire estimate, 20 um
Cwire_leg1_pu_g2 leg1_pu_g2 vss 4f ; wire estimate, 20 um
Cwire_leg1_pu_g1 leg1_pu_g1 vss 4f ; wire estimate, 20 um
Cwire_leg1_pu_g0 leg1_pu_g0 vss 4f ; wire estimate, 20 um
Cwire_leg1_pd_g5 leg1_pd_g5 vss 4f ; wire estimate, 20 um
Cwire_leg1_pd_g4 leg1_pd_g4 vss 4f ; wire estimate, 20 um
Cwire_leg1_pd_g3 leg1_pd_g3 vss 4f ; wire estimate, 20 um
Cwire_leg1_pd_g2 leg1_pd_g2 vss 4f ; wire estimate, 20 um
Cwire_leg1_pd_g1 leg1_pd_g1 vss 4f ; wire estimate, 20 um
Cwire_leg1_pd_g0 leg1_pd_g0 vss 4f ; wire estimate, 20 um
Cwire_leg2_pu_g5 leg2_pu_g5 vss 4f ; wire estimate, 20 um
Cwire_leg2_pu_g4 leg2_pu_g4 vss 4f ; wire estimate, 20 um
Cwire_leg2_pu_g3 leg2_pu_g3 vss 4f ; wire estimate, 20 um
Cwire_leg2_pu_g2 leg2_pu_g2 vss 4f ; wire estimate, 20 um
Cwire_leg2_pu_g1 leg2_pu_g1 vss 4f ; wire estimate, 20 um
Cwire_leg2_pu_g0 leg2_pu_g0 vss 4f ; wire estimate, 20 um
Cwire_leg2_pd_g5 leg2_pd_g5 vss 4f ; wire estimate, 20 um
Cwire_leg2_pd_g4 leg2_pd_g4 vss 4f ; wire estimate, 20 um
Cwire_leg2_pd_g3 leg2_pd_g3 vss 4f ; wire estimate, 20 um
Cwire_leg2_pd_g2 leg2_pd_g2 vss 4f ; wire estimate, 20 um
Cwire_leg2_pd_g1 leg2_pd_g1 vss 4f ; wire estimate, 20 um
Cwire_leg2_pd_g0 leg2_pd_g0 vss 4f ; wire estimate, 20 um
Cwire_leg3_pu_g5 leg3_pu_g5 vss 4f ; wire estimate, 20 um
Cwire_leg3_pu_g4 leg3_pu_g4 vss 4f ; wire estimate, 20 um
Cwire_leg3_pu_g3 leg3_pu_g3 vss 4f ; wire estimate, 20 um
Cwire_leg3_pu_g2 leg3_pu_g2 vss 4f ; wire estimate, 20 um
Cwire_leg3_pu_g1 leg3_pu_g1 vss 4f ; wire estimate, 20 um
Cwire_leg3_pu_g0 leg3_pu_g0 vss 4f ; wire estimate, 20 um
Cwire_leg3_pd_g5 leg3_pd_g5 vss 4f ; wire estimate, 20 um
Cwire_leg3_pd_g4 leg3_pd_g4 vss 4f ; wire estimate, 20 um
Cwire_leg3_pd_g3 leg3_pd_g3 vss 4f ; wire estimate, 20 um
Cwire_leg3_pd_g2 leg3_pd_g2 vss 4f ; wire estimate, 20 um
Cwire_leg3_pd_g1 leg3_pd_g1 vss 4f ; wire estimate, 20 um
Cwire_leg3_pd_g0 leg3_pd_g0 vss 4f ; wire estimate, 20 um
Cwire_leg4_pu_g5 leg4_pu_g5 vss 4f ; wire estimate, 20 um
Cwire_leg4_pu_g4 leg4_pu_g4 vss 4f ; wire estimate, 20 um
Cwire_leg4_pu_g3 leg4_pu_g3 vss 4f ; wire estimate, 20 um
Cwire_leg4_pu_g2 leg4_pu_g2 vss 4f ; wire estimate, 20 um
Cwire_leg4_pu_g1 leg4_pu_g1 vss 4f ; wire estimate, 20 um
Cwire_leg4_pu_g0 leg4_pu_g0 vss 4f ; wire estimate, 20 um
Cwire_leg4_pd_g5 leg4_pd_g5 vss 4f ; wire estimate, 20 um
Cwire_leg4_pd_g4 leg4_pd_g4 vss 4f ; wire estimate, 20 um
Cwire_leg4_pd_g3 leg4_pd_g3 vss 4f ; wire estimate, 20 um
Cwire_leg4_pd_g2 leg4_pd_g2 vss 4f ; wire estimate, 20 um
Cwire_leg4_pd_g1 leg4_pd_g1 vss 4f ; wire estimate, 20 um
Cwire_leg4_pd_g0 leg4_pd_g0 vss 4f ; wire estimate, 20 um

* pad
Xesd pad pad vddq vss pad_esd
.ends tx_dq
