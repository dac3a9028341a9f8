* tx_dq: serializer, five predriver and leg pairs, pad ESD
.subckt tx_dq d0 d1 d2 d3 ck400 ck400b ck800 ck800b en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss

* serializer first stage
Xmux_even d0 d2 ck400 ck400b even vdd vss ser_mux2
Xmux_odd d1 d3 ck400 ck400b odd vdd vss ser_mux2
Cwire_even even vss 6f ; wire estimate, 30 um
Cwire_odd odd vss 6f ; wire estimate, 30 um
Cwire_ck400 ck400 vss 8f ; wire estimate, 40 um to both first-stage muxes
Cwire_ck400b ck400b vss 8f ; wire estimate, 40 um to both first-stage muxes

* last stage to the pad
Xout even odd ck800 ck800b en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss tx_out
.ends tx_dq

* tx_out: last serializer stage, predrivers, legs and pad. The lane drives its strobe
* transmitters here, because their first stage holds even and odd at constant levels.
.subckt tx_out even odd ck800 ck800b en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vddq vss

* serializer last stage
Xmux_out even odd ck800 ck800b data vdd vss ser_mux2
Cwire_data data vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_ck800 ck800 vss 4f ; wire estimate, 20 um
Cwire_ck800b ck800b vss 4f ; wire estimate, 20 um

* predrivers and legs
* The five legs share data, enable and codes, so one instance with m=5 is exactly
* five parallel pairs and keeps the lane's device count down.
Xpre data en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vdd vss predriver m=5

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

Xleg pad legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vddq vss drv_leg m=5

* gate wire estimates
Cwire_legs_pu_g5 legs_pu_g5 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pu_g4 legs_pu_g4 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pu_g3 legs_pu_g3 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pu_g2 legs_pu_g2 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pu_g1 legs_pu_g1 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pu_g0 legs_pu_g0 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pd_g5 legs_pd_g5 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pd_g4 legs_pd_g4 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pd_g3 legs_pd_g3 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pd_g2 legs_pd_g2 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pd_g1 legs_pd_g1 vss 20f ; wire estimate, five 20 um gate routes
Cwire_legs_pd_g0 legs_pd_g0 vss 20f ; wire estimate, five 20 um gate routes

* pad
Xesd pad pad vddq vss pad_esd
.ends tx_out
