* cml_bias: replica bias for the CML strobe tails
.subckt cml_bias en vbn vdd vss

* enable
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; enable inverter, minimum size
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; enable inverter, minimum size

* swing reference, vdd/3 below vdd
XMdiv div_top en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u ; about 0.6 % of the divider when on
XRdiv1 div_top target vss rppd w=1u l=40u b=0 ; three equal units so the ratio holds over corners
XRdiv2 target div_mid vss rppd w=1u l=40u b=0 ; about 10.5 kohm each, 38 uA in the divider
XRdiv3 div_mid vss vss rppd w=1u l=40u b=0 ; target falls to 0 when disabled, which keeps the pair off

* amplifier tail reference
XMrefsw ref_top en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; switch, small drop at 80 uA
XRref ref_top ref_gate vss rppd w=0.5u l=15u b=0 ; about 8 kohm sets 80 uA, enough slew to settle vbn in 20 ns
XMref ref_gate ref_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; diode, long L for the mirror
XMrefoff ref_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; holds the mirror off

* replica half circuit, quarter scale
XRrep1 vdd rep_a vss rppd w=2u l=3u b=0 ; four stage loads in series, so R is 4x at the same head ratio
XRrep2 rep_a rep_b vss rppd w=2u l=3u b=0 ; replica load
XRrep3 rep_b rep_c vss rppd w=2u l=3u b=0 ; replica load
XRrep4 rep_c rep_out vss rppd w=2u l=3u b=0 ; replica load
XMrepin rep_out vdd rep_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; quarter of a stage input device, gate at the high level
XMreptail rep_tail vbn vss vss sg13_lv_nmos w=6u l=0.3u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u ; quarter of a stage tail

* error amplifier
XMota1 ota_mirror rep_out ota_tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; long L for gain and low offset
XMota2 vbn target ota_tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; matches XMota1
XMota3 ota_mirror ota_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u ; wide, keeps the mirror node high for the pair's headroom
XMota4 vbn ota_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u ; matches XMota3
XMotatail ota_tail ref_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; 80 uA from the rppd reference

* output hold and compensation
XMvbnoff vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; vbn low when disabled
XCvbn vbn vss cap_cmim w=20u l=20u ; about 0.6 pF, dominant pole of the loop and decap for the tails

.ends cml_bias
