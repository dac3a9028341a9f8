* zq_comp: ZQ comparator, StrongARM with an SR latch on its output, reference VDDQ/2 from an rppd divider
* Evaluates on the rising edge of clk, precharges while clk is low, and out holds through precharge.
* Decision at ss with 1 mV of overdrive: 3.8 ns from the clk port to out (zq_comp bench).
.subckt zq_comp zq clk out vddq vss

* reference divider
XRD1 vddq ref vss rppd w=4u l=308u b=0 ; 20 kohm, 30 uA, 1230 um2 keeps the tap within 0.2 mV sigma
XRD2 ref vss vss rppd w=4u l=308u b=0 ; matches XRD1
XCR ref vss cap_cmim w=32u l=32u ; 1.5 pF takes the kickback of the input gate

* ZQ input filter
* The zq input sees the same 10 kohm and 1.5 pF as the reference tap, so the common-mode
* kickback of the large input pair lands equally on both gates and the settling after a
* code change (about 20 ns time constant with the gates) is alike on both sides.
XRF1 zq zq_f vss rppd w=4u l=308u b=0 ; as XRD1, so the pair sees 10 kohm on both sides
XRF2 zq zq_f vss rppd w=4u l=308u b=0 ; as XRF1
XCF zq_f vss cap_cmim w=32u l=32u ; matches XCR

* clock
XMCN clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; clkb drives the tail and both resets within about 100 ps
XMCP clkb clk vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u ; twice the NMOS for equal edges
Cwire_clkb clkb vss 4f ; wire estimate, 20 um to the tail and resets

* StrongARM
* PMOS input, because the kit's PMOS matches better per area at a 0.57 to 0.63 V input.
* The inner nodes x1 and x2 have no reset switches, because their mismatch alone gave 0.66 mV
* sigma of trip error. The outputs still clear every cycle, and the bench's trials at 1 mV
* after a step from the other side show no memory.
XMT tail clkb vddq vddq sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u ; with the pair, sets gain ahead of the latch and 3.8 ns at ss
XM1 x1 zq_f tail vddq sg13_lv_pmos w=64u l=1u ng=16 ad=9.28p as=11.96p pd=68.64u ps=77.98u ; 64 um2, 0.39 mV sigma of threshold difference in the kit's model
XM2 x2 ref tail vddq sg13_lv_pmos w=64u l=1u ng=16 ad=9.28p as=11.96p pd=68.64u ps=77.98u ; matches XM1
XM3 o1 o2 x1 vddq sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u ; its mismatch reaches the input divided by about 5, so 4 um2
XM4 o2 o1 x2 vddq sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u ; matches XM3
XM5 o1 o2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; weak and long, its mismatch reaches the input divided by 40 or more (3 at 4u/0.5u)
XM6 o2 o1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; matches XM5
XMR1 o1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, clears the output within the 10 ns precharge
XMR2 o2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; matches XMR1
Cwire_o1 o1 vss 2f ; wire estimate, 10 um to the inverter
Cwire_o2 o2 vss 2f ; matches Cwire_o1

* output buffers and SR latch
* Inverters isolate the StrongARM outputs from the latch state, to avoid a state-dependent offset.
XMI1N o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; minimum, a small and equal load on each output
XMI1P o1b o1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; twice the NMOS
XMI2N o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; matches XMI1N
XMI2P o2b o2 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; matches XMI1P
XMLQN1 lq_mid o2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; series pair, speed is not critical here
XMLQN2 q qb lq_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; series pair
XMLQP1 q o2b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; as the NMOS, a weak latch flips easily
XMLQP2 q qb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; as XMLQP1
XMLBN1 lb_mid o1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; matches XMLQN1
XMLBN2 qb q lb_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; matches XMLQN2
XMLBP1 qb o1b vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; matches XMLQP1
XMLBP2 qb q vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; matches XMLQP2
XMON out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; drives about 12 fF of wire and flop
XMOP out qb vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; twice the NMOS for equal edges
XMDN dummy q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; dummy keeps the latch loads equal
XMDP dummy q vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; as XMOP
Cwire_out out vss 2f ; wire estimate, 10 um to the cell edge

.ends zq_comp
