* predriver: gate driver for one drv_leg, trim gating and break-before-make skew
.subckt predriver d en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 vdd vss

* Both data nodes fan out to all six fingers of their side through one shared
* foot (pu_s) or head (pd_s). The code device of each finger sits between that
* node and the finger gate, so a finger whose bit is 0 never moves and its keeper
* holds it off. The code devices couple their finger edges into pu_code and
* pd_codeb, so pu_code must come from a stiff driver.

* data and enable
XM1 db d vss vss sg13_lv_nmos w=2.5u l=0.13u ng=3 ad=0.6417p as=0.6417p pd=4.873u ps=4.873u ; input, drives 44u of data-stage gate
XM2 db d vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5 ad=1.06p as=1.06p pd=8.12u ps=8.12u ; 2:1 for equal edges
XM3 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XM4 enb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum

* pull-up data, high while d and en are high
XM5 nor_x enb vdd vdd sg13_lv_pmos w=11.2u l=0.13u ng=12 ad=1.624p as=2.249p pd=14.68u ps=17.89u ; static, same width as its stack partner
XM6 dp db nor_x vdd sg13_lv_pmos w=11.2u l=0.13u ng=12 ad=1.624p as=2.249p pd=14.68u ps=17.89u ; stacked, slow rise turns the pull-up fingers on late
XM7 dp db vss vss sg13_lv_nmos w=13.8u l=0.13u ng=14 ad=2.001p as=2.661p pd=17.86u ps=21.17u ; strong fall turns the pull-up fingers off early
XM8 dp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum

* pull-down data, low while d is low and en is high
XM9 dnb db vdd vdd sg13_lv_pmos w=10.6u l=0.13u ng=11 ad=1.86p as=1.86p pd=15.42u ps=15.42u ; pull-down fingers off, sets the pad rise
XM10 dnb en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM11 dnb db nand_x vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.16p as=1.83p pd=10.32u ps=13.66u ; pull-down fingers on, sets the pad fall equal to the rise
XM12 nand_x en vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.16p as=1.83p pd=10.32u ps=13.66u ; static, same width as its stack partner

* pull-up gates
XM13 pu_s dp vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=2.32p as=2.99p pd=20.64u ps=23.98u ; shared foot, twice the code devices for a stack of two
XM14 pu_g5 pu_code5 pu_s vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.16p as=1.83p pd=10.32u ps=13.66u ; weight 32, about 60 ps edges into 38.4u of finger
XM15 pu_g5 dp vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=10 ad=1.392p as=2.035p pd=12.5u ps=15.76u ; weight 32, about 60 ps edges into 38.4u of finger
XM16 pu_g5 pu_code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; keeper for bit 0, minimum
XM17 pu_g4 pu_code4 pu_s vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; weight 16
XM18 pu_g4 dp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=5 ad=1.018p as=1.018p pd=7.88u ps=7.88u ; weight 16
XM19 pu_g4 pu_code4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; keeper for bit 0, minimum
XM20 pu_g3 pu_code3 pu_s vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; weight 8
XM21 pu_g3 dp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=3 ad=0.616p as=0.616p pd=4.74u ps=4.74u ; weight 8
XM22 pu_g3 pu_code3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; keeper for bit 0, minimum
XM23 pu_g2 pu_code2 pu_s vss sg13_lv_nmos w=1.62u l=0.13u ng=2 ad=0.2349p as=0.7776p pd=2.2u ps=5.16u ; weight 4, 1.6x for its wire and junction share
XM24 pu_g2 dp vdd vdd sg13_lv_pmos w=1.95u l=0.13u ng=2 ad=0.2828p as=0.936p pd=2.53u ps=5.82u ; weight 4, 1.6x for its wire and junction share
XM25 pu_g2 pu_code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; keeper for bit 0, minimum
XM26 pu_g1 pu_code1 pu_s vss sg13_lv_nmos w=1.12u l=0.13u ng=2 ad=0.1624p as=0.5376p pd=1.7u ps=4.16u ; weight 2, 2.2x for its wire and junction share
XM27 pu_g1 dp vdd vdd sg13_lv_pmos w=1.35u l=0.13u ng=2 ad=0.1958p as=0.648p pd=1.93u ps=4.62u ; weight 2, 2.2x for its wire and junction share
XM28 pu_g1 pu_code1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; keeper for bit 0, minimum
XM29 pu_g0 pu_code0 pu_s vss sg13_lv_nmos w=0.78u l=0.13u ng=1 ad=0.3744p as=0.3744p pd=2.52u ps=2.52u ; weight 1, 3x for its wire and junction share
XM30 pu_g0 dp vdd vdd sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.4512p as=0.4512p pd=2.84u ps=2.84u ; weight 1, 3x for its wire and junction share
XM31 pu_g0 pu_code0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; keeper for bit 0, minimum

* pull-down gates
XM32 pd_s dnb vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=23 ad=3.574p as=3.574p pd=30.71u ps=30.71u ; shared head, twice the code devices for a stack of two
XM33 pd_codeb5 pd_code5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.2175p as=0.72p pd=2.08u ps=4.92u ; holds pd_codeb5 low against the coupling of its 9.6u device
XM34 pd_codeb5 pd_code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM35 pd_g5 pd_codeb5 pd_s vdd sg13_lv_pmos w=9.6u l=0.13u ng=10 ad=1.392p as=2.035p pd=12.5u ps=15.76u ; weight 32, about 60 ps edges into 14.72u of finger
XM36 pd_g5 dnb vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4 ad=0.464p as=1p pd=4.36u ps=7.3u ; weight 32, about 60 ps edges into 14.72u of finger
XM37 pd_g5 pd_codeb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; keeper for bit 0, minimum
XM38 pd_codeb4 pd_code4 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.36p as=0.36p pd=2.46u ps=2.46u ; holds pd_codeb4 low against coupling
XM39 pd_codeb4 pd_code4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM40 pd_g4 pd_codeb4 pd_s vdd sg13_lv_pmos w=4.8u l=0.13u ng=5 ad=1.018p as=1.018p pd=7.88u ps=7.88u ; weight 16
XM41 pd_g4 dnb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.232p as=0.768p pd=2.18u ps=5.12u ; weight 16
XM42 pd_g4 pd_codeb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; keeper for bit 0, minimum
XM43 pd_codeb3 pd_code3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.288p as=0.288p pd=2.16u ps=2.16u ; holds pd_codeb3 low against coupling
XM44 pd_codeb3 pd_code3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM45 pd_g3 pd_codeb3 pd_s vdd sg13_lv_pmos w=2.4u l=0.13u ng=3 ad=0.616p as=0.616p pd=4.74u ps=4.74u ; weight 8
XM46 pd_g3 dnb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.384p pd=2.56u ps=2.56u ; weight 8
XM47 pd_g3 pd_codeb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; keeper for bit 0, minimum
XM48 pd_codeb2 pd_code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; holds pd_codeb2 low against coupling
XM49 pd_codeb2 pd_code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM50 pd_g2 pd_codeb2 pd_s vdd sg13_lv_pmos w=2.2u l=0.13u ng=3 ad=0.5647p as=0.5647p pd=4.473u ps=4.473u ; weight 4, wider for its wire and junction share
XM51 pd_g2 dnb vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.312p as=0.312p pd=2.26u ps=2.26u ; weight 4, wider for its wire and junction share
XM52 pd_g2 pd_codeb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; keeper for bit 0, minimum
XM53 pd_codeb1 pd_code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; holds pd_codeb1 low against coupling
XM54 pd_codeb1 pd_code1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM55 pd_g1 pd_codeb1 pd_s vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 ad=0.232p as=0.768p pd=2.18u ps=5.12u ; weight 2, wider for its wire and junction share
XM56 pd_g1 dnb vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.264p as=0.264p pd=2.06u ps=2.06u ; weight 2, wider for its wire and junction share
XM57 pd_g1 pd_codeb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; keeper for bit 0, minimum
XM58 pd_codeb0 pd_code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; holds pd_codeb0 low against coupling
XM59 pd_codeb0 pd_code0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XM60 pd_g0 pd_codeb0 pd_s vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 ad=0.174p as=0.576p pd=1.78u ps=4.32u ; weight 1, wider for its wire and junction share
XM61 pd_g0 dnb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.192p as=0.192p pd=1.76u ps=1.76u ; weight 1, wider for its wire and junction share
XM62 pd_g0 pd_codeb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; keeper for bit 0, minimum

.ends predriver
