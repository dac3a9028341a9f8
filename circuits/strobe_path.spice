* strobe_path: DQS pads, ODT, CML receiver, delay trim and buffer to the sampler clocks
.subckt strobe_path dqs_t dqs_c en odt_en odt_long
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck_p ck_n vdd vddq vss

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

* receiver to trim, 50 um Metal3 1 um wide (wire estimate)
Cw_rx_p rx_p vss 10f
Cw_rx_n rx_n vss 10f

Xtrim rx_p rx_n trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn trim_p trim_n vdd vss strobe_trim

* trim to buffer, 100 um Metal3 1 um wide (wire estimate)
Cw_trim_p trim_p vss 20f
Cw_trim_n trim_n vss 20f

Xbuf trim_p trim_n vbn buf_p buf_n vdd vss strobe_buf

* strobe tree to the eight samplers
Xtree buf_p buf_n ck_p ck_n vss strobe_tree

.ends strobe_path
