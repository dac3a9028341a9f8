* strobe_path: DQS pads, ODT, CML receiver and buffer to the sampler clocks
.subckt strobe_path dqs_t dqs_c en odt_en odt_long
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 ck_p ck_n vdd vddq vss

* pads and termination
Xterm_t dqs_t core_t odt_en odt_long
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss rx_term
Xterm_c dqs_c core_c odt_en odt_long
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 vdd vddq vss rx_term

* pad to receiver, 50 um Metal3 1 um wide (wire estimate)
Cw_core_t core_t vss 10f
Cw_core_c core_c vss 10f

Xbias en vbn vdd vss cml_bias
Xrx core_t core_c en vbn rx_p rx_n vdd vss strobe_rx

* receiver to buffer, 100 um Metal3 1 um wide (wire estimate)
Cw_rx_p rx_p vss 20f
Cw_rx_n rx_n vss 20f

Xbuf rx_p rx_n vbn buf_p buf_n vdd vss strobe_buf

* strobe tree, 400 um Metal3 1 um wide, 0.088 ohm/sq and 0.2 fF/um (wire estimate, four sections)
Cw_p0 buf_p vss 10f
Rw_p1 buf_p tree_p1 8.8
Cw_p1 tree_p1 vss 20f
Rw_p2 tree_p1 tree_p2 8.8
Cw_p2 tree_p2 vss 20f
Rw_p3 tree_p2 tree_p3 8.8
Cw_p3 tree_p3 vss 20f
Rw_p4 tree_p3 ck_p 8.8
Cw_p4 ck_p vss 10f
Cw_n0 buf_n vss 10f
Rw_n1 buf_n tree_n1 8.8
Cw_n1 tree_n1 vss 20f
Rw_n2 tree_n1 tree_n2 8.8
Cw_n2 tree_n2 vss 20f
Rw_n3 tree_n2 tree_n3 8.8
Cw_n3 tree_n3 vss 20f
Rw_n4 tree_n3 ck_n 8.8
Cw_n4 ck_n vss 10f

.ends strobe_path
