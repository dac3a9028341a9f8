* deskew: transmit clock trim, one per lane at the last serializer stage
.subckt deskew ck ckb code4 code3 code2 code1 code0 ck_out ckb_out vdd vss

* ck path: two equal inverters with a bank each, then a buffer pair
XMCK1N ck_n1 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; drives bank a; with the unit capacitor it sets the step
XMCK1P ck_n1 ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.92u ; twice the NMOS, and stage 2 repeats it, so the pair's rise and fall errors cancel
XMCK2N ck_n2 ck_n1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; same as stage 1, so bank b adds the same step on the opposite edge
XMCK2P ck_n2 ck_n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.92u ; same as stage 1
XMCK3N ck_n3 ck_n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; as strong as the cross-coupled pair, which it must overturn on every edge
XMCK3P ck_n3 ck_n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; as strong as the cross-coupled pair, which it must overturn on every edge
XMCK4N ck_out ck_n3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; one mux clock input and 20 um of wire, about 30 fF
XMCK4P ck_out ck_n3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.92u ; twice the NMOS for equal edges
* bank a
XCCKA4 code4_b ck_n1 code4_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=16 ; 16 units of inversion capacitor, on while code4_b holds source and drain at vss; without a series switch no node floats
XCCKA3 code3_b ck_n1 code3_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=8 ; 8 units, binary weight
XCCKA2 code2_b ck_n1 code2_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=4 ; 4 units, binary weight
XCCKA1 code1_b ck_n1 code1_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=2 ; 2 units, binary weight
XCCKA0 code0_b ck_n1 code0_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=1 ; 1 unit, binary weight
* bank b
XCCKB4 code4_b ck_n2 code4_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=16 ; 16 units, binary weight
XCCKB3 code3_b ck_n2 code3_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=8 ; 8 units, binary weight
XCCKB2 code2_b ck_n2 code2_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=4 ; 4 units, binary weight
XCCKB1 code1_b ck_n2 code1_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=2 ; 2 units, binary weight
XCCKB0 code0_b ck_n2 code0_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=1 ; 1 unit, binary weight

* ckb path
XMCKB1N ckb_n1 ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; as in the ck path
XMCKB1P ckb_n1 ckb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.92u ; as in the ck path
XMCKB2N ckb_n2 ckb_n1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; as in the ck path
XMCKB2P ckb_n2 ckb_n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.92u ; as in the ck path
XMCKB3N ckb_n3 ckb_n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; as in the ck path
XMCKB3P ckb_n3 ckb_n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; as in the ck path
XMCKB4N ckb_out ckb_n3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; as in the ck path
XMCKB4P ckb_out ckb_n3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.92u ; as in the ck path
* bank a
XCCKBA4 code4_b ckb_n1 code4_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=16 ; 16 units, binary weight
XCCKBA3 code3_b ckb_n1 code3_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=8 ; 8 units, binary weight
XCCKBA2 code2_b ckb_n1 code2_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=4 ; 4 units, binary weight
XCCKBA1 code1_b ckb_n1 code1_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=2 ; 2 units, binary weight
XCCKBA0 code0_b ckb_n1 code0_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=1 ; 1 unit, binary weight
* bank b
XCCKBB4 code4_b ckb_n2 code4_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=16 ; 16 units, binary weight
XCCKBB3 code3_b ckb_n2 code3_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=8 ; 8 units, binary weight
XCCKBB2 code2_b ckb_n2 code2_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=4 ; 4 units, binary weight
XCCKBB1 code1_b ckb_n2 code1_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=2 ; 2 units, binary weight
XCCKBB0 code0_b ckb_n2 code0_b vss sg13_lv_nmos w=0.5u l=0.43u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=1 ; 1 unit, binary weight

* code drivers, shared by the four banks
XD4N code4_b code4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=3.66p pd=18.32u ps=23.66u ; carries the channel charge of 64 units, and the ck and ckb banks' charges largely cancel on it
XD4P code4_b code4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u ; half the NMOS, only holds the line at vdd while the bit is off
XD3N code3_b code3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u ; scaled with the bit's units, as bit 4
XD3P code3_b code3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; half the NMOS, only holds the line at vdd while the bit is off
XD2N code2_b code2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; scaled with the bit's units, as bit 4
XD2P code2_b code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; half the NMOS, only holds the line at vdd while the bit is off
XD1N code1_b code1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; scaled with the bit's units, as bit 4
XD1P code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; half the NMOS, only holds the line at vdd while the bit is off
XD0N code0_b code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; scaled with the bit's units, as bit 4
XD0P code0_b code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; half the NMOS, only holds the line at vdd while the bit is off
* output crossing
XKN1 ck_n3 ckb_n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; cross-coupled pair, pulls the two paths' crossings together against input and load skew
XKP1 ck_n3 ckb_n3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; as XKN1
XKN2 ckb_n3 ck_n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; as XKN1
XKP2 ckb_n3 ck_n3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; as XKN1
.ends deskew
