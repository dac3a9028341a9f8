* vref_dac: 7-bit R-2R rppd ladder lifted by a pull-up resistor, 20 % to 100 % of vddq
.subckt vref_dac code6 code5 code4 code3 code2 code1 code0 vref vddq vss

* code buffers
XMB6N bit6b code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB6P bit6b code6 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node
XMB5N bit5b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB5P bit5b code5 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node
XMB4N bit4b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB4P bit4b code4 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node
XMB3N bit3b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB3P bit3b code3 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node
XMB2N bit2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB2P bit2b code2 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node
XMB1N bit1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB1P bit1b code1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node
XMB0N bit0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, the code pin sees two small gates
XMB0P bit0b code0 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice NMOS, a static node

* leg drivers
* P and N have the same on-resistance at tt, so a leg looks alike at either rail and the
* MSB step holds when every bit flips (code 63 to 64).
XMD6N leg6 bit6b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD6P leg6 bit6b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt
XMD5N leg5 bit5b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD5P leg5 bit5b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt
XMD4N leg4 bit4b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD4P leg4 bit4b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt
XMD3N leg3 bit3b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD3P leg3 bit3b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt
XMD2N leg2 bit2b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD2P leg2 bit2b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt
XMD1N leg1 bit1b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD1P leg1 bit1b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt
XMD0N leg0 bit0b vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; about 175 ohm at tt, 0.2 % of the 80 kohm leg
XMD0P leg0 bit0b vddq vddq sg13_lv_pmos w=10.4u l=0.13u ng=8 ad=1.508p as=2.379p pd=12.72u ps=16.66u ; same on-resistance as the NMOS at tt

* ladder
* Legs are drawn 0.3 um short of two units and the termination gets a dummy switch, so
* a leg with its driver matches two series units. That length was set by the MSB step
* at tt, ss and ff.
XRL6 leg6 vref vss rppd w=1u l=309.7u b=0 ; 2R with the driver, MSB leg on the output node
XRL5 leg5 node5 vss rppd w=1u l=309.7u b=0 ; 2R with the driver, as XRL6
XRL4 leg4 node4 vss rppd w=1u l=309.7u b=0 ; 2R with the driver, as XRL6
XRL3 leg3 node3 vss rppd w=1u l=309.7u b=0 ; 2R with the driver, as XRL6
XRL2 leg2 node2 vss rppd w=1u l=309.7u b=0 ; 2R with the driver, as XRL6
XRL1 leg1 node1 vss rppd w=1u l=309.7u b=0 ; 2R with the driver, as XRL6
XRL0 leg0 node0 vss rppd w=1u l=309.7u b=0 ; 2R with the driver, as XRL6
XRS5 node5 vref vss rppd w=1u l=155u b=0 ; R, 40 kohm keeps the supply near 30 uA
XRS4 node4 node5 vss rppd w=1u l=155u b=0 ; R, 40 kohm keeps the supply near 30 uA
XRS3 node3 node4 vss rppd w=1u l=155u b=0 ; R, 40 kohm keeps the supply near 30 uA
XRS2 node2 node3 vss rppd w=1u l=155u b=0 ; R, 40 kohm keeps the supply near 30 uA
XRS1 node1 node2 vss rppd w=1u l=155u b=0 ; R, 40 kohm keeps the supply near 30 uA
XRS0 node0 node1 vss rppd w=1u l=155u b=0 ; R, 40 kohm keeps the supply near 30 uA
XRT term node0 vss rppd w=1u l=309.7u b=0 ; 2R termination, drawn as a leg
XMT term vddq vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=1.25p pd=5.16u ps=8.5u ; always on, copies a leg driver's NMOS
XRP vddq vref vss rppd w=1u l=620u b=0 ; 4R against the ladder's R puts code 0 at 20 % of vddq

* output
* The source resistance is about 32 kohm at every code, so with the decap vref settles
* with a time constant near 130 ns (165 ns at ss) after a code change.
* The decap is split 3:1 between vddq and vss, so a fast move of vddq reaches vref at
* three quarters of its size, close to the 0.86 ratio at which the ladder follows vddq
* slowly, and vref moves with the far pad's levels.
Cwire_vref vref vss 15f ; wire estimate, 100 um route to the slicers
XCDQ vref vddq cap_cmim w=45u l=45u ; about 3 pF of the 4 pF that holds the slicer kickback near 4 mV, bottom plate on the rail
XCDS vref vss cap_cmim w=26u l=26u ; about 1 pF, the rest of the 4 pF, bottom plate on the rail
.ends vref_dac
