* rx_term: receive pad with five pull-up legs as switchable ODT
.subckt rx_term pad core odt_en odt_long pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss

* pad and ESD
XPAD pad core vddq vss pad_esd

* Leg 0 is on in both settings (odt_en), legs 1 to 4 only in the long one (odt_long).
* Legs 1 to 4 share one enable, so they are one instance with m=4: exactly four
* parallel pairs, at a quarter of the simulation cost. The legs are pull-up only
* here, so their pull-down codes are tied low.

* ODT leg 0
XPRE0 vdd odt_en pu_local5 pu_local4 pu_local3 pu_local2 pu_local1 pu_local0 vss vss vss vss vss vss leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vdd vss predriver
XLEG0 pad leg0_pu_g5 leg0_pu_g4 leg0_pu_g3 leg0_pu_g2 leg0_pu_g1 leg0_pu_g0 leg0_pd_g5 leg0_pd_g4 leg0_pd_g3 leg0_pd_g2 leg0_pd_g1 leg0_pd_g0 vddq vss drv_leg
CPUG0 leg0_pu_g5 vss 6f ; wire estimate, 40 um gate route to the largest finger

* ODT legs 1 to 4
XPRE14 vdd odt_long pu_local5 pu_local4 pu_local3 pu_local2 pu_local1 pu_local0 vss vss vss vss vss vss legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vdd vss predriver m=4
XLEG14 pad legs_pu_g5 legs_pu_g4 legs_pu_g3 legs_pu_g2 legs_pu_g1 legs_pu_g0 legs_pd_g5 legs_pd_g4 legs_pd_g3 legs_pd_g2 legs_pd_g1 legs_pd_g0 vddq vss drv_leg m=4
CPUG14 legs_pu_g5 vss 24f ; wire estimate, four 40 um gate routes to the largest fingers

* pull-up code buffers
* The code devices couple each finger edge into their gates when odt_en or odt_long
* switches, as in tx_out, and the five predrivers here hold the same 40u of bit-5 code
* device. The inverter pairs are sized as in tx_out and both predriver instances see
* their outputs (pu_local).
XMC5AN pu_codeb5 pu_code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code route sees one small gate
XMC5AP pu_codeb5 pu_code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS, a static node
XMC5BN pu_local5 pu_codeb5 vss vss sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.45p as=2.12p pd=12.9u ps=16.24u ; a quarter of the five predrivers' 40u of code device, as in tx_out
XMC5BP pu_local5 pu_codeb5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=32 ad=4.64p as=5.31p pd=41.28u ps=44.62u ; 0.8x the 40u of code device it holds, as in tx_out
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

* legs to pad
CLEGS pad vss 10f ; wire estimate, 80 um bus from five legs to the pad

.ends rx_term
