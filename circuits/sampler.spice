* sampler: two StrongARM slicers with SR latches and the CML-to-CMOS strobe buffer
.subckt sampler in vref ck_p ck_n q_rise q_fall vdd vss

* strobe amplifiers
* Two mirror-loaded pairs with swapped inputs, so clk_rise and clk_fall see identical paths
* and only mismatch moves one firing edge against the other.
* Tail gates sit at vdd because the block has no bias input.
XMCT1 ctail_r vdd vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; triode tail, about 200 uA at tt
XMCI1 cmir_r ck_n ctail_r vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; 0.4 V CML swing steers it fully
XMCI2 camp_r ck_p ctail_r vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; matches MCI1
XMCM1 cmir_r cmir_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; mirror equal to the pair for a full-swing output
XMCM2 camp_r cmir_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; matches MCM1
XMCT2 ctail_f vdd vss vss sg13_lv_nmos w=1.5u l=0.2u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; as MCT1
XMCI3 cmir_f ck_p ctail_f vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; as MCI1
XMCI4 camp_f ck_n ctail_f vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; as MCI2
XMCM3 cmir_f cmir_f vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; as MCM1
XMCM4 camp_f cmir_f vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; as MCM2

* clock drivers
XMC1RN clk_rise camp_r vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; drives slicer tail and resets
XMC1RP clk_rise camp_r vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=0.87p as=1.54p pd=7.74u ps=11.08u ; PMOS wider for equal edges
XMC1FN clk_fall camp_f vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; drives slicer tail and resets
XMC1FP clk_fall camp_f vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=0.87p as=1.54p pd=7.74u ps=11.08u ; PMOS wider for equal edges
Cwire_ckr clk_rise vss 4f ; wire estimate, 20 um clock route to the slicer
Cwire_ckf clk_fall vss 4f ; wire estimate, 20 um clock route to the slicer

* rise slicer
XMSR0 sa_tail_r clk_rise vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=0.87p as=1.875p pd=7.16u ps=11.5u ; tail sets the decision time
XMSR1 sa_xp_r in sa_tail_r vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.45p as=3.125p pd=11.16u ps=17.5u ; large W*L for offset, about 4 mV sigma from this pair
XMSR2 sa_xn_r vref sa_tail_r vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.45p as=3.125p pd=11.16u ps=17.5u ; matches the input device
XMSR3 sa_on_r sa_op_r sa_xp_r vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; latch NMOS, long for matching
XMSR4 sa_op_r sa_on_r sa_xn_r vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; matches MSR3
XMSR5 sa_on_r sa_op_r vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; latch PMOS, long for matching
XMSR6 sa_op_r sa_on_r vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; matches MSR5
XMSR7 sa_on_r clk_rise vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; reset, wide enough to finish at ss within half a period
XMSR8 sa_op_r clk_rise vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; reset, wide enough to finish at ss within half a period
XMSR9 sa_xp_r clk_rise vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; precharges the inner node against memory
XMSRA sa_xn_r clk_rise vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; precharges the inner node against memory

* rise SR latch
* The slicer outputs drive the NMOS next to vss, whose gate load does not change with
* the latch state, to avoid a state-dependent offset.
XMLR1NA sr_mid_lr1 sa_on_r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; equal load on both slicer outputs
XMLR1NB sr_q_r sr_qb_r sr_mid_lr1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; series pair, 1.5 times the inverter NMOS
XMLR1PA sr_q_r sa_on_r vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMLR1PB sr_q_r sr_qb_r vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMLR2NA sr_mid_lr2 sa_op_r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; equal load on both slicer outputs
XMLR2NB sr_qb_r sr_q_r sr_mid_lr2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; series pair, 1.5 times the inverter NMOS
XMLR2PA sr_qb_r sa_op_r vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMLR2PB sr_qb_r sr_q_r vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMORN q_rise sr_qb_r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; output buffer for about 10 fF of wire and flop
XMORP q_rise sr_qb_r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; PMOS wider for equal edges
XMDRN sr_dummy_r sr_q_r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; dummy keeps the latch loads equal
XMDRP sr_dummy_r sr_q_r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; PMOS wider for equal edges

* fall slicer
XMSF0 sa_tail_f clk_fall vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=0.87p as=1.875p pd=7.16u ps=11.5u ; tail sets the decision time
XMSF1 sa_xp_f in sa_tail_f vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.45p as=3.125p pd=11.16u ps=17.5u ; large W*L for offset, about 4 mV sigma from this pair
XMSF2 sa_xn_f vref sa_tail_f vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.45p as=3.125p pd=11.16u ps=17.5u ; matches the input device
XMSF3 sa_on_f sa_op_f sa_xp_f vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; latch NMOS, long for matching
XMSF4 sa_op_f sa_on_f sa_xn_f vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; matches MSF3
XMSF5 sa_on_f sa_op_f vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; latch PMOS, long for matching
XMSF6 sa_op_f sa_on_f vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2 ad=0.435p as=1.44p pd=3.58u ps=7.92u ; matches MSF5
XMSF7 sa_on_f clk_fall vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; reset, wide enough to finish at ss within half a period
XMSF8 sa_op_f clk_fall vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; reset, wide enough to finish at ss within half a period
XMSF9 sa_xp_f clk_fall vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; precharges the inner node against memory
XMSFA sa_xn_f clk_fall vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; precharges the inner node against memory

* fall SR latch
* The slicer outputs drive the NMOS next to vss, whose gate load does not change with
* the latch state, to avoid a state-dependent offset.
XMLF1NA sr_mid_lf1 sa_on_f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; equal load on both slicer outputs
XMLF1NB sr_q_f sr_qb_f sr_mid_lf1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; series pair, 1.5 times the inverter NMOS
XMLF1PA sr_q_f sa_on_f vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMLF1PB sr_q_f sr_qb_f vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMLF2NA sr_mid_lf2 sa_op_f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; equal load on both slicer outputs
XMLF2NB sr_qb_f sr_q_f sr_mid_lf2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.72p as=0.72p pd=3.96u ps=3.96u ; series pair, 1.5 times the inverter NMOS
XMLF2PA sr_qb_f sa_op_f vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMLF2PB sr_qb_f sr_q_f vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u ; pull-up for a fast qb edge
XMOFN q_fall sr_qb_f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; output buffer for about 10 fF of wire and flop
XMOFP q_fall sr_qb_f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; PMOS wider for equal edges
XMDFN sr_dummy_f sr_q_f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; dummy keeps the latch loads equal
XMDFP sr_dummy_f sr_q_f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; PMOS wider for equal edges

.ends sampler
