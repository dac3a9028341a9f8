* ser_mux2: half-rate 2:1 mux with latch-retimed inputs
.subckt ser_mux2 d0 d1 ck ckb q vdd vss

* latch 0, open while ck is low, holds d0 for the high phase
XM1 latch0_pu d0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.174p as=0.576p pd=0.29u ps=3.36u ; light load on the previous stage
XM2 latch0_b ck latch0_pu vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.576p as=0.174p pd=3.36u ps=0.29u ; same as its data device
XM3 latch0_b ckb latch0_pd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.116p pd=2.56u ps=0.29u ; same as its data device
XM4 latch0_pd d0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.116p as=0.384p pd=0.29u ps=2.56u ; light load on the previous stage
XM5 latch0 latch0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; drives the select stage gates within setup
XM6 latch0 latch0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; drives the select stage gates within setup
XM7 keep0_pu latch0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.0435p as=0.144p pd=0.29u ps=1.56u ; keeper, small so the input stage wins
XM8 latch0_b ckb keep0_pu vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.0435p pd=1.56u ps=0.29u ; keeper, small so the input stage wins
XM9 latch0_b ck keep0_pd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.0435p pd=1.56u ps=0.29u ; keeper, small so the input stage wins
XM10 keep0_pd latch0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.0435p as=0.144p pd=0.29u ps=1.56u ; keeper, small so the input stage wins

* select stage 0, drives mux_b while ck is high
XM11 select0_pu latch0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=3.75p pd=13.2u ps=20.5u ; stacked pair drives the 18 um output inverter in about 40 ps
XM12 mux_b ckb select0_pu vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=3.75p pd=13.2u ps=20.5u ; clock device next to mux_b for the shortest clock path
XM13 mux_b ck select0_pd vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u ; clock device next to mux_b for the shortest clock path
XM14 select0_pd latch0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u ; stacked pair drives the 18 um output inverter in about 40 ps

* latch 1, open while ck is high, holds d1 for the low phase
XM15 latch1_pu d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.174p as=0.576p pd=0.29u ps=3.36u ; light load on the previous stage
XM16 latch1_b ckb latch1_pu vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.576p as=0.174p pd=3.36u ps=0.29u ; same as its data device
XM17 latch1_b ck latch1_pd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.116p pd=2.56u ps=0.29u ; same as its data device
XM18 latch1_pd d1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.116p as=0.384p pd=0.29u ps=2.56u ; light load on the previous stage
XM19 latch1 latch1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; drives the select stage gates within setup
XM20 latch1 latch1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; drives the select stage gates within setup
XM21 keep1_pu latch1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.0435p as=0.144p pd=0.29u ps=1.56u ; keeper, small so the input stage wins
XM22 latch1_b ck keep1_pu vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.0435p pd=1.56u ps=0.29u ; keeper, small so the input stage wins
XM23 latch1_b ckb keep1_pd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.0435p pd=1.56u ps=0.29u ; keeper, small so the input stage wins
XM24 keep1_pd latch1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.0435p as=0.144p pd=0.29u ps=1.56u ; keeper, small so the input stage wins

* select stage 1, drives mux_b while ck is low
XM25 select1_pu latch1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=3.75p pd=13.2u ps=20.5u ; matches select stage 0 for equal bit widths
XM26 mux_b ck select1_pu vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=3.75p pd=13.2u ps=20.5u ; matches select stage 0 for equal bit widths
XM27 mux_b ckb select1_pd vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u ; matches select stage 0 for equal bit widths
XM28 select1_pd latch1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u ; matches select stage 0 for equal bit widths

* output inverter
XM29 q mux_b vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=0.87p as=1.54p pd=7.74u ps=11.1u ; five predriver inputs and 100 um of route, about 90 fF
XM30 q mux_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=3.08p pd=13.7u ps=19.1u ; PMOS twice the NMOS for equal edges

* wire estimates
Cmux_b mux_b vss 1f ; wire estimate, 5 um inside the cell
Cq q vss 4f ; wire estimate, 20 um to the cell edge
.ends ser_mux2
