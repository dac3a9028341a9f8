* predriver: gate driver for one drv_leg, trim gating and break-before-make skew
.subckt predriver d en pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 vdd vss

* data input
XMIN dn d vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.96p pd=2.58u ps=5.92u ; fanout about 4 into twelve gate inputs
XMIP dn d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; 2:1 for equal edges

* Each finger's chain scales with its weight. Small fingers sit at minimum width,
* so they switch a little ahead of the large ones.

* finger 5 enables
XMEU5A pu_x5 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU5B pu_off5 pu_code5 pu_x5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU5C pu_off5 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMEU5D pu_off5 pu_code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED5A pd_x5 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED5B pd_offb5 pd_code5 pd_x5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED5C pd_offb5 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED5D pd_offb5 pd_code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED5E pd_on5 pd_offb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED5F pd_on5 pd_offb5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
* finger 5 pull-up gate
XMU5A pu_y5 pu_off5 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=7 ad=1.35p as=1.35p pd=10.7u ps=10.7u ; series pair, slow rise delays turn-on
XMU5B pu_b5 dn pu_y5 vdd sg13_lv_pmos w=7u l=0.13u ng=7 ad=1.35p as=1.35p pd=10.7u ps=10.7u ; data on the output side for speed
XMU5C pu_b5 dn vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; fast fall starts turn-off
XMU5D pu_b5 pu_off5 vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; holds the finger off
XMU5E pu_g5 pu_b5 vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=0.87p as=1.54p pd=7.74u ps=11.08u ; weaker fall, PMOS finger turns on late
XMU5F pu_g5 pu_b5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12 ad=1.74p as=2.41p pd=15.48u ps=18.82u ; strong rise, PMOS finger turns off early
* finger 5 pull-down gate
XMD5A pd_y5 pd_on5 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 ad=0.261p as=0.864p pd=2.38u ps=5.52u ; series pair, slow fall delays turn-on
XMD5B pd_b5 dn pd_y5 vss sg13_lv_nmos w=1.8u l=0.13u ng=2 ad=0.261p as=0.864p pd=2.38u ps=5.52u ; data on the output side for speed
XMD5C pd_b5 dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; fast rise starts turn-off
XMD5D pd_b5 pd_on5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; holds the finger off
XMD5E pd_g5 pd_b5 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; strong fall, NMOS finger turns off early
XMD5F pd_g5 pd_b5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=4 ad=0.6525p as=1.406p pd=5.66u ps=9.25u ; weaker rise, NMOS finger turns on late

* finger 4 enables
XMEU4A pu_x4 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU4B pu_off4 pu_code4 pu_x4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU4C pu_off4 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMEU4D pu_off4 pu_code4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED4A pd_x4 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED4B pd_offb4 pd_code4 pd_x4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED4C pd_offb4 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED4D pd_offb4 pd_code4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED4E pd_on4 pd_offb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED4F pd_on4 pd_offb4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
* finger 4 pull-up gate
XMU4A pu_y4 pu_off4 vdd vdd sg13_lv_pmos w=3.85u l=0.13u ng=4 ad=0.5583p as=1.203p pd=5.01u ps=8.275u ; weight 16, 1.1x for its larger junction share
XMU4B pu_b4 dn pu_y4 vdd sg13_lv_pmos w=3.85u l=0.13u ng=4 ad=0.5583p as=1.203p pd=5.01u ps=8.275u ; weight 16, 1.1x for its larger junction share
XMU4C pu_b4 dn vss vss sg13_lv_nmos w=1.65u l=0.13u ng=2 ad=0.2392p as=0.792p pd=2.23u ps=5.22u ; weight 16, 1.1x for its larger junction share
XMU4D pu_b4 pu_off4 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=2 ad=0.2392p as=0.792p pd=2.23u ps=5.22u ; weight 16, 1.1x for its larger junction share
XMU4E pu_g4 pu_b4 vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.77p as=0.77p pd=5.54u ps=5.54u ; weight 16
XMU4F pu_g4 pu_b4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=0.87p as=1.54p pd=7.74u ps=11.08u ; weight 16
* finger 4 pull-down gate
XMD4A pd_y4 pd_on4 vss vss sg13_lv_nmos w=1.23u l=0.13u ng=1 ad=0.5897p as=0.5897p pd=3.417u ps=3.417u ; weight 16, 1.3x for its larger junction share
XMD4B pd_b4 dn pd_y4 vss sg13_lv_nmos w=1.23u l=0.13u ng=1 ad=0.5897p as=0.5897p pd=3.417u ps=3.417u ; weight 16, 1.3x for its larger junction share
XMD4C pd_b4 dn vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2 ad=0.2969p as=0.9828p pd=2.628u ps=6.015u ; weight 16, 1.3x for its larger junction share
XMD4D pd_b4 pd_on4 vdd vdd sg13_lv_pmos w=2.05u l=0.13u ng=2 ad=0.2969p as=0.9828p pd=2.628u ps=6.015u ; weight 16, 1.3x for its larger junction share
XMD4E pd_g4 pd_b4 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=2 ad=0.3045p as=1.008p pd=2.68u ps=6.12u ; weight 16
XMD4F pd_g4 pd_b4 vdd vdd sg13_lv_pmos w=2.36u l=0.13u ng=2 ad=0.3426p as=1.134p pd=2.943u ps=6.645u ; weight 16

* finger 3 enables
XMEU3A pu_x3 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU3B pu_off3 pu_code3 pu_x3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU3C pu_off3 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMEU3D pu_off3 pu_code3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED3A pd_x3 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED3B pd_offb3 pd_code3 pd_x3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED3C pd_offb3 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED3D pd_offb3 pd_code3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED3E pd_on3 pd_offb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED3F pd_on3 pd_offb3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
* finger 3 pull-up gate
XMU3A pu_y3 pu_off3 vdd vdd sg13_lv_pmos w=2.31u l=0.13u ng=2 ad=0.335p as=1.109p pd=2.89u ps=6.54u ; weight 8, 1.2x for its larger junction share
XMU3B pu_b3 dn pu_y3 vdd sg13_lv_pmos w=2.31u l=0.13u ng=2 ad=0.335p as=1.109p pd=2.89u ps=6.54u ; weight 8, 1.2x for its larger junction share
XMU3C pu_b3 dn vss vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.4752p as=0.4752p pd=2.94u ps=2.94u ; weight 8, 1.2x for its larger junction share
XMU3D pu_b3 pu_off3 vss vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.4752p as=0.4752p pd=2.94u ps=2.94u ; weight 8, 1.2x for its larger junction share
XMU3E pu_g3 pu_b3 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=2 ad=0.2392p as=0.792p pd=2.23u ps=5.22u ; weight 8
XMU3F pu_g3 pu_b3 vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=3 ad=0.847p as=0.847p pd=5.94u ps=5.94u ; weight 8
* finger 3 pull-down gate
XMD3A pd_y3 pd_on3 vss vss sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.5054p as=0.5054p pd=3.066u ps=3.066u ; weight 8, 1.8x for its larger junction share
XMD3B pd_b3 dn pd_y3 vss sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.5054p as=0.5054p pd=3.066u ps=3.066u ; weight 8, 1.8x for its larger junction share
XMD3C pd_b3 dn vdd vdd sg13_lv_pmos w=1.76u l=0.13u ng=2 ad=0.2545p as=0.8424p pd=2.335u ps=5.43u ; weight 8, 1.8x for its larger junction share
XMD3D pd_b3 pd_on3 vdd vdd sg13_lv_pmos w=1.76u l=0.13u ng=2 ad=0.2545p as=0.8424p pd=2.335u ps=5.43u ; weight 8, 1.8x for its larger junction share
XMD3E pd_g3 pd_b3 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.624p as=0.624p pd=3.56u ps=3.56u ; weight 8
XMD3F pd_g3 pd_b3 vdd vdd sg13_lv_pmos w=1.46u l=0.13u ng=1 ad=0.702p as=0.702p pd=3.885u ps=3.885u ; weight 8

* finger 2 enables
XMEU2A pu_x2 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU2B pu_off2 pu_code2 pu_x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU2C pu_off2 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMEU2D pu_off2 pu_code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED2A pd_x2 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED2B pd_offb2 pd_code2 pd_x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED2C pd_offb2 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED2D pd_offb2 pd_code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED2E pd_on2 pd_offb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED2F pd_on2 pd_offb2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
* finger 2 pull-up gate
XMU2A pu_y2 pu_off2 vdd vdd sg13_lv_pmos w=1.47u l=0.13u ng=1 ad=0.7056p as=0.7056p pd=3.9u ps=3.9u ; weight 4, 1.4x for its larger junction share
XMU2B pu_b2 dn pu_y2 vdd sg13_lv_pmos w=1.47u l=0.13u ng=1 ad=0.7056p as=0.7056p pd=3.9u ps=3.9u ; weight 4, 1.4x for its larger junction share
XMU2C pu_b2 dn vss vss sg13_lv_nmos w=0.63u l=0.13u ng=1 ad=0.3024p as=0.3024p pd=2.22u ps=2.22u ; weight 4, 1.4x for its larger junction share
XMU2D pu_b2 pu_off2 vss vss sg13_lv_nmos w=0.63u l=0.13u ng=1 ad=0.3024p as=0.3024p pd=2.22u ps=2.22u ; weight 4, 1.4x for its larger junction share
XMU2E pu_g2 pu_b2 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.432p as=0.432p pd=2.76u ps=2.76u ; weight 4
XMU2F pu_g2 pu_b2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 ad=0.261p as=0.864p pd=2.38u ps=5.52u ; weight 4
* finger 2 pull-down gate
XMD2A pd_y2 pd_on2 vss vss sg13_lv_nmos w=0.466u l=0.13u ng=1 ad=0.2236p as=0.2236p pd=1.891u ps=1.891u ; weight 4, 1.8x for its larger junction share
XMD2B pd_b2 dn pd_y2 vss sg13_lv_nmos w=0.466u l=0.13u ng=1 ad=0.2236p as=0.2236p pd=1.891u ps=1.891u ; weight 4, 1.8x for its larger junction share
XMD2C pd_b2 dn vdd vdd sg13_lv_pmos w=0.776u l=0.13u ng=1 ad=0.3726p as=0.3726p pd=2.513u ps=2.513u ; weight 4, 1.8x for its larger junction share
XMD2D pd_b2 pd_on2 vdd vdd sg13_lv_pmos w=0.776u l=0.13u ng=1 ad=0.3726p as=0.3726p pd=2.513u ps=2.513u ; weight 4, 1.8x for its larger junction share
XMD2E pd_g2 pd_b2 vss vss sg13_lv_nmos w=0.575u l=0.13u ng=1 ad=0.276p as=0.276p pd=2.11u ps=2.11u ; weight 4
XMD2F pd_g2 pd_b2 vdd vdd sg13_lv_pmos w=0.647u l=0.13u ng=1 ad=0.3105p as=0.3105p pd=2.254u ps=2.254u ; weight 4

* finger 1 enables
XMEU1A pu_x1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU1B pu_off1 pu_code1 pu_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU1C pu_off1 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMEU1D pu_off1 pu_code1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED1A pd_x1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED1B pd_offb1 pd_code1 pd_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED1C pd_offb1 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED1D pd_offb1 pd_code1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED1E pd_on1 pd_offb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED1F pd_on1 pd_offb1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
* finger 1 pull-up gate
XMU1A pu_y1 pu_off1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.4032p as=0.4032p pd=2.64u ps=2.64u ; weight 2, 1.6x for its larger junction share
XMU1B pu_b1 dn pu_y1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.4032p as=0.4032p pd=2.64u ps=2.64u ; weight 2, 1.6x for its larger junction share
XMU1C pu_b1 dn vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.1728p as=0.1728p pd=1.68u ps=1.68u ; weight 2, 1.6x for its larger junction share
XMU1D pu_b1 pu_off1 vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.1728p as=0.1728p pd=1.68u ps=1.68u ; weight 2, 1.6x for its larger junction share
XMU1E pu_g1 pu_b1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; weight 2
XMU1F pu_g1 pu_b1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.432p as=0.432p pd=2.76u ps=2.76u ; weight 2
* finger 1 pull-down gate
XMD1A pd_y1 pd_on1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMD1B pd_b1 dn pd_y1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMD1C pd_b1 dn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
XMD1D pd_b1 pd_on1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
XMD1E pd_g1 pd_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMD1F pd_g1 pd_b1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width

* finger 0 enables
XMEU0A pu_x0 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU0B pu_off0 pu_code0 pu_x0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMEU0C pu_off0 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMEU0D pu_off0 pu_code0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED0A pd_x0 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED0B pd_offb0 pd_code0 pd_x0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED0C pd_offb0 en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED0D pd_offb0 pd_code0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
XMED0E pd_on0 pd_offb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; static, minimum
XMED0F pd_on0 pd_offb0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; static, minimum
* finger 0 pull-up gate
XMU0A pu_y0 pu_off0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
XMU0B pu_b0 dn pu_y0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
XMU0C pu_b0 dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMU0D pu_b0 pu_off0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMU0E pu_g0 pu_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMU0F pu_g0 pu_b0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
* finger 0 pull-down gate
XMD0A pd_y0 pd_on0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMD0B pd_b0 dn pd_y0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMD0C pd_b0 dn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
XMD0D pd_b0 pd_on0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width
XMD0E pd_g0 pd_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u ; minimum width
XMD0F pd_g0 pd_b0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.216p as=0.216p pd=1.86u ps=1.86u ; minimum width

.ends predriver
