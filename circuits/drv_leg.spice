* drv_leg: 240 ohm pseudo-open-drain leg with binary-weighted trim fingers
.subckt drv_leg pad pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 vddq vss

* pull-up fingers
XMP5 pu_mid5 pu_g5 vddq vddq sg13_lv_pmos w=38.4u l=0.13u ng=16 ad=5.568p as=7.176p pd=43.04u ps=49.18u ; weight 32, the rppd below keeps V/I flat to 1 V across
XRP5 pu_mid5 pad vss rppd w=16u l=14u b=0 ; weight 32, about 80 % of the leg at tt for linearity
XMP4 pu_mid4 pu_g4 vddq vddq sg13_lv_pmos w=19.2u l=0.13u ng=8 ad=2.784p as=4.392p pd=21.52u ps=27.66u ; weight 16
XRP4 pu_mid4 pad vss rppd w=8u l=14u b=0 ; weight 16, same length so the ratio holds
XMP3 pu_mid3 pu_g3 vddq vddq sg13_lv_pmos w=9.6u l=0.13u ng=4 ad=1.392p as=3p pd=10.76u ps=16.9u ; weight 8
XRP3 pu_mid3 pad vss rppd w=4u l=14u b=0 ; weight 8, same length so the ratio holds
XMP2 pu_mid2 pu_g2 vddq vddq sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.696p as=2.304p pd=5.38u ps=11.52u ; weight 4
XRP2 pu_mid2 pad vss rppd w=2u l=14u b=0 ; weight 4, same length so the ratio holds
XMP1 pu_mid1 pu_g1 vddq vddq sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=1.152p as=1.152p pd=5.76u ps=5.76u ; weight 2
XRP1 pu_mid1 pad vss rppd w=1u l=14u b=0 ; weight 2, same length so the ratio holds
XMP0 pu_mid0 pu_g0 vddq vddq sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.576p as=0.576p pd=3.36u ps=3.36u ; weight 1
XRP0 pu_mid0 pad vss rppd w=0.5u l=14u b=0 ; weight 1, same length so the ratio holds

* pull-down fingers
XMN5 pd_mid5 pd_g5 vss vss sg13_lv_nmos w=14.72u l=0.13u ng=8 ad=2.134p as=3.367p pd=17.04u ps=22.06u ; weight 32, 240 ohm at code 38 at tt
XRN5 pd_mid5 pad vss rppd w=16u l=14u b=0 ; weight 32, about 80 % of the leg at tt for linearity
XMN4 pd_mid4 pd_g4 vss vss sg13_lv_nmos w=7.36u l=0.13u ng=4 ad=1.067p as=2.3p pd=8.52u ps=13.54u ; weight 16
XRN4 pd_mid4 pad vss rppd w=8u l=14u b=0 ; weight 16, same length so the ratio holds
XMN3 pd_mid3 pd_g3 vss vss sg13_lv_nmos w=3.68u l=0.13u ng=2 ad=0.5336p as=1.766p pd=4.26u ps=9.28u ; weight 8
XRN3 pd_mid3 pad vss rppd w=4u l=14u b=0 ; weight 8, same length so the ratio holds
XMN2 pd_mid2 pd_g2 vss vss sg13_lv_nmos w=1.84u l=0.13u ng=1 ad=0.8832p as=0.8832p pd=4.64u ps=4.64u ; weight 4
XRN2 pd_mid2 pad vss rppd w=2u l=14u b=0 ; weight 4, same length so the ratio holds
XMN1 pd_mid1 pd_g1 vss vss sg13_lv_nmos w=0.92u l=0.13u ng=1 ad=0.4416p as=0.4416p pd=2.8u ps=2.8u ; weight 2
XRN1 pd_mid1 pad vss rppd w=1u l=14u b=0 ; weight 2, same length so the ratio holds
XMN0 pd_mid0 pd_g0 vss vss sg13_lv_nmos w=0.46u l=0.13u ng=1 ad=0.2208p as=0.2208p pd=1.88u ps=1.88u ; weight 1
XRN0 pd_mid0 pad vss rppd w=0.5u l=14u b=0 ; weight 1, same length so the ratio holds

* finger to pad strap
CSTRAP pad vss 5f ; wire estimate, 40 um strap from the fingers to the pad

.ends drv_leg
