* strobe_trim: trainable strobe delay, eight CML stages, tap muxes and an interpolator
.subckt strobe_trim in_p in_n code7 code6 code5 code4 code3 code2 code1 code0 vbn out_p out_n vdd vss

* delay stages
XRd1p vdd tap1_p vss rppd w=1u l=13.5u b=0 ; about 3.5 kohm at 0.12 mA
XRd1n vdd tap1_n vss rppd w=1u l=13.5u b=0
XCd1p tap1_p vss cap_cmim w=6u l=6u ; the MIM cap, not the next gates, sets the RC, so the delay hardly follows VDD
XCd1n tap1_n vss cap_cmim w=6u l=6u
XMd1p tap1_n in_p d1_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd1n tap1_p in_n d1_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd1t d1_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap1p tap1_p vss 5f
Cw_tap1n tap1_n vss 5f
XRd2p vdd tap2_p vss rppd w=1u l=13.5u b=0
XRd2n vdd tap2_n vss rppd w=1u l=13.5u b=0
XCd2p tap2_p vss cap_cmim w=6u l=6u
XCd2n tap2_n vss cap_cmim w=6u l=6u
XMd2p tap2_n tap1_p d2_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd2n tap2_p tap1_n d2_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd2t d2_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap2p tap2_p vss 5f
Cw_tap2n tap2_n vss 5f
XRd3p vdd tap3_p vss rppd w=1u l=13.5u b=0
XRd3n vdd tap3_n vss rppd w=1u l=13.5u b=0
XCd3p tap3_p vss cap_cmim w=6u l=6u
XCd3n tap3_n vss cap_cmim w=6u l=6u
XMd3p tap3_n tap2_p d3_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd3n tap3_p tap2_n d3_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd3t d3_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap3p tap3_p vss 5f
Cw_tap3n tap3_n vss 5f
XRd4p vdd tap4_p vss rppd w=1u l=13.5u b=0
XRd4n vdd tap4_n vss rppd w=1u l=13.5u b=0
XCd4p tap4_p vss cap_cmim w=6u l=6u
XCd4n tap4_n vss cap_cmim w=6u l=6u
XMd4p tap4_n tap3_p d4_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd4n tap4_p tap3_n d4_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd4t d4_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap4p tap4_p vss 5f
Cw_tap4n tap4_n vss 5f
XRd5p vdd tap5_p vss rppd w=1u l=13.5u b=0
XRd5n vdd tap5_n vss rppd w=1u l=13.5u b=0
XCd5p tap5_p vss cap_cmim w=6u l=6u
XCd5n tap5_n vss cap_cmim w=6u l=6u
XMd5p tap5_n tap4_p d5_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd5n tap5_p tap4_n d5_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd5t d5_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap5p tap5_p vss 5f
Cw_tap5n tap5_n vss 5f
XRd6p vdd tap6_p vss rppd w=1u l=13.5u b=0
XRd6n vdd tap6_n vss rppd w=1u l=13.5u b=0
XCd6p tap6_p vss cap_cmim w=6u l=6u
XCd6n tap6_n vss cap_cmim w=6u l=6u
XMd6p tap6_n tap5_p d6_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd6n tap6_p tap5_n d6_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd6t d6_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap6p tap6_p vss 5f
Cw_tap6n tap6_n vss 5f
XRd7p vdd tap7_p vss rppd w=1u l=13.5u b=0
XRd7n vdd tap7_n vss rppd w=1u l=13.5u b=0
XCd7p tap7_p vss cap_cmim w=6u l=6u
XCd7n tap7_n vss cap_cmim w=6u l=6u
XMd7p tap7_n tap6_p d7_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd7n tap7_p tap6_n d7_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd7t d7_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap7p tap7_p vss 5f
Cw_tap7n tap7_n vss 5f
XRd8p vdd tap8_p vss rppd w=1u l=13.5u b=0
XRd8n vdd tap8_n vss rppd w=1u l=13.5u b=0
XCd8p tap8_p vss cap_cmim w=6u l=6u
XCd8n tap8_n vss cap_cmim w=6u l=6u
XMd8p tap8_n tap7_p d8_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd8n tap8_p tap7_n d8_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u
XMd8t d8_s vbs vss vss sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u
Cw_tap8p tap8_p vss 5f
Cw_tap8n tap8_n vss 5f
XCend_p tap8_p vss cap_cmim w=2u l=2u ; stands in for the ninth stage's input pair
XCend_n tap8_n vss cap_cmim w=2u l=2u

* even tap mux
XRevp vdd ev_p vss rppd w=1u l=25u b=0
XRevn vdd ev_n vss rppd w=1u l=25u b=0
XCevp ev_p vss cap_cmim w=3u l=3u ; slow mux edges keep the interpolation linear
XCevn ev_n vss cap_cmim w=3u l=3u
XMevt ev_t vbu vss vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; always on, the switches pick the pair it feeds
XMe0p ev_n in_p e0_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe0n ev_p in_n e0_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe0w e0_s sel_e0 ev_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMe1p ev_n tap2_p e1_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe1n ev_p tap2_n e1_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe1w e1_s sel_e1 ev_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMe2p ev_n tap4_p e2_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe2n ev_p tap4_n e2_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe2w e2_s sel_e2 ev_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMe3p ev_n tap6_p e3_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe3n ev_p tap6_n e3_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe3w e3_s sel_e3 ev_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMe4p ev_n tap8_p e4_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe4n ev_p tap8_n e4_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMe4w e4_s sel_e4 ev_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Cw_evp ev_p vss 5f
Cw_evn ev_n vss 5f

* odd tap mux
XRodp vdd od_p vss rppd w=1u l=25u b=0
XRodn vdd od_n vss rppd w=1u l=25u b=0
XCodp od_p vss cap_cmim w=3u l=3u ; slow mux edges keep the interpolation linear
XCodn od_n vss cap_cmim w=3u l=3u
XModt od_t vbu vss vss sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; always on, the switches pick the pair it feeds
XMo0p od_n tap1_p o0_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo0n od_p tap1_n o0_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo0w o0_s sel_o0 od_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMo1p od_n tap3_p o1_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo1n od_p tap3_n o1_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo1w o1_s sel_o1 od_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMo2p od_n tap5_p o2_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo2n od_p tap5_n o2_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo2w o2_s sel_o2 od_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMo3p od_n tap7_p o3_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo3n od_p tap7_n o3_s vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMo3w o3_s sel_o3 od_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Cw_odp od_p vss 5f
Cw_odn od_n vss 5f

* interpolator
XRip vdd out_p vss rppd w=2u l=4.6u b=0 ; about 600 ohm, 0.4 V swing into strobe_buf
XRin vdd out_n vss rppd w=2u l=4.6u b=0

* unit groups, binary weights by m, each group's tail steered to its even or its odd pair
XMu0ep out_n ev_p u0_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; a pair a unit, so every unit switches alike at any weight
XMu0en out_p ev_n u0_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu0op out_n od_p u0_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu0on out_p od_n u0_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu0se u0_e gev0 u0_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMu0so u0_o god0 u0_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMu0t u0_d vbu vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; always on, only its switches follow the code
XMu1ep out_n ev_p u1_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=2
XMu1en out_p ev_n u1_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=2
XMu1op out_n od_p u1_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=2
XMu1on out_p od_n u1_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=2
XMu1se u1_e gev1 u1_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=2
XMu1so u1_o god1 u1_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=2
XMu1t u1_d vbu vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=2
XMu2ep out_n ev_p u2_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=4
XMu2en out_p ev_n u2_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=4
XMu2op out_n od_p u2_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=4
XMu2on out_p od_n u2_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=4
XMu2se u2_e gev2 u2_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=4
XMu2so u2_o god2 u2_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=4
XMu2t u2_d vbu vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=4
XMu3ep out_n ev_p u3_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=8
XMu3en out_p ev_n u3_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=8
XMu3op out_n od_p u3_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=8
XMu3on out_p od_n u3_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=8
XMu3se u3_e gev3 u3_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=8
XMu3so u3_o god3 u3_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=8
XMu3t u3_d vbu vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=8
XMu4ep out_n ev_p u4_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=16
XMu4en out_p ev_n u4_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=16
XMu4op out_n od_p u4_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=16
XMu4on out_p od_n u4_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u m=16
XMu4se u4_e gev4 u4_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=16
XMu4so u4_o god4 u4_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u m=16
XMu4t u4_d vbu vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u m=16
XMu5ep out_n ev_p u5_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu5en out_p ev_n u5_e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu5op out_n od_p u5_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu5on out_p od_n u5_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
XMu5se u5_e c0b u5_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMu5so u5_o c0 u5_d vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMu5t u5_d vbu vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; 32nd unit, on the odd side while code5 is high

* decoder: coarse c = code7:5, fine f = code4:0, fine weights reversed on odd c
XMi5p c0b code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMi5n c0b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMi6p c1b code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMi6n c1b code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMi7p c2b code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMi7n c2b code7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMc0p c0 c0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMc0n c0 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* odd side takes tap 2j+1 for c = 2j and 2j+1, active-low selects
XMno0a ob0 c2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno0b ob0 c1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno0c ob0 c2b no0_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno0d no0_m c1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno1a ob1 c2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno1b ob1 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno1c ob1 c2b no1_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno1d no1_m code6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno2a ob2 code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno2b ob2 c1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno2c ob2 code7 no2_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno2d no2_m c1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno3a ob3 code7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno3b ob3 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno3c ob3 code7 no3_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMno3d no3_m code6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* even side takes tap 2j for c = 2j-1 and 2j
XMme0a eb0 c0b ob0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme0b eb0 code5 ob0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme0c eb0 c0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; deselects tap 0 on odd c
XMme1a eb1 code5 ob0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme1b eb1 c0b ob0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme1c eb1 c0b ob1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme1d eb1 code5 ob1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme2a eb2 code5 ob1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme2b eb2 c0b ob1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme2c eb2 c0b ob2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme2d eb2 code5 ob2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme3a eb3 code5 ob2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme3b eb3 c0b ob2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme3c eb3 c0b ob3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme3d eb3 code5 ob3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme4a eb4 code5 ob3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMme4b eb4 c0b ob3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMme4c eb4 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; deselects tap 8 on even c

* select drivers
XMso0p sel_o0 ob0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMso0n sel_o0 ob0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMso1p sel_o1 ob1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMso1n sel_o1 ob1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMso2p sel_o2 ob2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMso2n sel_o2 ob2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMso3p sel_o3 ob3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMso3n sel_o3 ob3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMse0p sel_e0 eb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMse0n sel_e0 eb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMse1p sel_e1 eb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMse1n sel_e1 eb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMse2p sel_e2 eb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMse2n sel_e2 eb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMse3p sel_e3 eb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMse3n sel_e3 eb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMse4p sel_e4 eb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMse4n sel_e4 eb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* fine weights g = f xor c0
XMf0p fb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMf0n fb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo0a god0 c0b code0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; f on even c, its inverse on odd c
XMgo0b god0 c0 code0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMgo0c god0 c0 fb0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo0d god0 c0b fb0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge0p gev0 god0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge0n gev0 god0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMf1p fb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMf1n fb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo1a god1 c0b code1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo1b god1 c0 code1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMgo1c god1 c0 fb1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo1d god1 c0b fb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge1p gev1 god1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge1n gev1 god1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMf2p fb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMf2n fb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo2a god2 c0b code2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo2b god2 c0 code2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMgo2c god2 c0 fb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo2d god2 c0b fb2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge2p gev2 god2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge2n gev2 god2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMf3p fb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMf3n fb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo3a god3 c0b code3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo3b god3 c0 code3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMgo3c god3 c0 fb3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo3d god3 c0b fb3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge3p gev3 god3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge3n gev3 god3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMf4p fb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMf4n fb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo4a god4 c0b code4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo4b god4 c0 code4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMgo4c god4 c0 fb4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
XMgo4d god4 c0b fb4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge4p gev4 god4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMge4n gev4 god4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* tail bias
XRvbs vbn vbs vss rppd w=0.5u l=40u b=0 ; the stage tails sit behind an RC of about 30 ns, so a code change cannot kick the chain
XCvbs vbs vss cap_cmim w=30u l=30u
XRvbu vbn vbu vss rppd w=0.5u l=40u b=0 ; the switched tails kick their own node, which keeps vbn and strobe_rx clean
XCvbu vbu vss cap_cmim w=30u l=30u

.ends strobe_trim
