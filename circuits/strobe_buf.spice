* strobe_buf: CML buffer that drives the strobe wire to the samplers
.subckt strobe_buf in_p in_n vbn out_p out_n vdd vss

* loads
XRp vdd out_p vss rppd w=2u l=3u b=0 ; 420 ohm at tt, RC with the tree sets the delay
XRn vdd out_n vss rppd w=2u l=3u b=0 ; matches XRp

* input pair
XMp out_n in_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=3.66p pd=18.3u ps=23.7u ; low overdrive so 0.4 V differential switches it nearly fully
XMn out_p in_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=3.66p pd=18.3u ps=23.7u ; matches XMp

* tail
XMtail tail vbn vss vss sg13_lv_nmos w=24u l=0.3u ng=8 ad=3.48p as=5.49p pd=26.3u ps=33.7u ; four times the replica tail
XCbias vbn vss cap_cmim w=10u l=10u ; local decap against tail coupling

.ends strobe_buf
