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
Xpre data en pu_local5 pu_local4 pu_local3 pu_local2 pu_local1 pu_local0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vdd vss predriver m=5

* pull-up code buffers
* The code devices carry each finger edge in their channels and couple it into their gates,
* which kicked a pu_code line driven from outside 0.5 V past vdd. So every bit gets an
* inverter pair here, and the five predrivers see its output (pu_local). pd_code needs none,
* because the predriver inverts it locally.
XMC5AN pu_codeb5 pu_code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC5AP pu_codeb5 pu_code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC5BN pu_local5 pu_codeb5 vss vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.45p as=2.12p pd=12.9u ps=16.24u ; a quarter of the five predrivers' 40u of code device, which an off device couples into only through overlap
XMC5BP pu_local5 pu_codeb5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=32 ad=4.64p as=5.31p pd=41.28u ps=44.62u ; 0.8x the 40u of code device it holds, keeps the kick past vdd near 70 mV at every corner
XMC4AN pu_codeb4 pu_code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC4AP pu_codeb4 pu_code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC4BN pu_local4 pu_codeb4 vss vss sg13_lv_nmos w=5u l=0.13u ng=5 ad=1.06p as=1.06p pd=8.12u ps=8.12u ; a quarter of its 20u of code device, as bit 5
XMC4BP pu_local4 pu_codeb4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16 ad=2.32p as=2.99p pd=20.64u ps=23.98u ; 0.8x its 20u of code device, as bit 5
XMC3AN pu_codeb3 pu_code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC3AP pu_codeb3 pu_code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC3BN pu_local3 pu_codeb3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=3 ad=0.6417p as=0.6417p pd=4.8733u ps=4.8733u ; a quarter of its 10u of code device, as bit 5
XMC3BP pu_local3 pu_codeb3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ad=1.16p as=1.83p pd=10.32u ps=13.66u ; 0.8x its 10u of code device, as bit 5
XMC2AN pu_codeb2 pu_code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC2AP pu_codeb2 pu_code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC2BN pu_local2 pu_codeb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; a quarter of its 8.1u of code device, as bit 5
XMC2BP pu_local2 pu_codeb2 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=8 ad=0.928p as=1.464p pd=8.72u ps=11.66u ; 0.8x its 8.1u of code device, as bit 5
XMC1AN pu_codeb1 pu_code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC1AP pu_codeb1 pu_code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC1BN pu_local1 pu_codeb1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=2 ad=0.203p as=0.672p pd=1.98u ps=4.72u ; a quarter of its 5.6u of code device, as bit 5
XMC1BP pu_local1 pu_codeb1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=5 ad=0.954p as=0.954p pd=7.52u ps=7.52u ; 0.8x its 5.6u of code device, as bit 5
XMC0AN pu_codeb0 pu_code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC0AP pu_codeb0 pu_code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC0BN pu_local0 pu_codeb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; a quarter of its 3.9u of code device, as bit 5
XMC0BP pu_local0 pu_codeb0 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 ad=0.464p as=1p pd=4.36u ps=7.3u ; 0.8x its 3.9u of code device, as bit 5

* control wire estimates
Cwire_en en vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_local5 pu_local5 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_local4 pu_local4 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_local3 pu_local3 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_local2 pu_local2 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_local1 pu_local1 vss 20f ; wire estimate, 100 um along the five predrivers
Cwire_pu_local0 pu_local0 vss 20f ; wire estimate, 100 um along the five predrivers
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
