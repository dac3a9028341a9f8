* decap: on-die supply decoupling of one byte end, VDDQ-VSS and VDD-VSS
.subckt decap vddq vdd vss

* Thin-oxide PMOS in inversion, gate to vss, source, drain and n-well to the rail. It gives
* about 12.3 fF/um2 of gate, against 1.5 fF/um2 for cap_cmim (0.67 mm2 a nanofarad). We take
* the PMOS over the NMOS because the kit's model gives it 5.5 to 7 times less gate leakage
* at the same area and corner.
* Fingers are 1 um long, so the distributed channel resistance (Rsd/12 a finger, about
* 0.013 ohm at tt and 0.018 ohm at ss over the array) stays small beside the drawn resistor.
* PSP is quasi-static here and leaves that resistance out, so the bench does not see it.

* Each rail's series resistor is rppd, about 0.25 ohm at tt, to damp the rail against the
* 130 pH package loop. 345 units of 10 um by 3 um, contact heads included, hold 0.22 to
* 0.27 ohm over the res corners and -40 to 125 C. rsil would move 2.2 times over the same
* range, rppd moves 1.25 times.

* Each rail carries about 2.2 nF, twice the 1 nF floor, because with eight DQs and the strobe
* switching in phase 1.1 nF let the near die's VDD ring 65 mV peak to peak at ff (model).

* area: 18240 fingers of 10 um at 1.38 um pitch, 10.8 um tall, 0.272 mm2 a rail, and
* 345 rppd units of 10.4 by 3.86 um, 0.014 mm2 a rail, so about 0.57 mm2 for both rails

* vddq
XRQ vddq vddq_cap vss rppd w=10u l=3u m=345
XMQ vddq_cap vss vddq_cap vddq_cap sg13_lv_pmos w=160u l=1u ng=16 m=1140

* vdd
XRD vdd vdd_cap vss rppd w=10u l=3u m=345
XMD vdd_cap vss vdd_cap vdd_cap sg13_lv_pmos w=160u l=1u ng=16 m=1140

.ends decap
