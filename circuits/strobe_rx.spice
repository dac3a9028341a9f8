* strobe_rx: NMOS-input CML receiver for the DQS pair
.subckt strobe_rx dqs_t dqs_c en vbn out_p out_n vdd vss

* enable
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; enable inverter, minimum size
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; enable inverter, minimum size
XMpass vbn en bias vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; passes vbn near 0.6 V, carries no DC current
XMoff bias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; tail off when disabled
XCbias bias vss cap_cmim w=10u l=10u ; local decap against tail coupling

* loads
XRp vdd out_p vss rppd w=2u l=3u b=0 ; 420 ohm at tt, 0.4 V swing at about 0.95 mA
XRn vdd out_n vss rppd w=2u l=3u b=0 ; matches XRp

* input pair
XMt out_n dqs_t tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=3.66p pd=18.3u ps=23.7u ; low overdrive so 0.32 V differential switches it nearly fully
XMc out_p dqs_c tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=3.66p pd=18.3u ps=23.7u ; matches XMt

* tail
XMtail tail bias vss vss sg13_lv_nmos w=24u l=0.3u ng=8 ad=3.48p as=5.49p pd=26.3u ps=33.7u ; four times the replica tail

.ends strobe_rx
