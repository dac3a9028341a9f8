* rx_dq: one DQ receiver with termination, Vref DAC and sampler
.subckt rx_dq pad ck_p ck_n odt_en odt_long pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vref_code6 vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 q_rise q_fall vref vdd vddq vss

* termination and pad
XTERM pad core odt_en odt_long pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss rx_term

* reference
XDAC vref_code6 vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vref vddq vss vref_dac

* slicers
XSAMPLER core vref ck_p ck_n q_rise q_fall vdd vss sampler
Cwire_core core vss 10f ; wire estimate, 60 um from the ESD core node to the slicer inputs
Cwire_ck_p ck_p vss 3f ; wire estimate, 15 um stub from the strobe trunk
Cwire_ck_n ck_n vss 3f ; wire estimate, 15 um stub from the strobe trunk
.ends rx_dq
