* decision: sampler clock-to-q at 10 mV overdrive, strobe from the CML buffer

* supplies and bias
vdd_supply vdd 0 {vdd}
vss_tie vss 0 0
xbias vdd vbn vdd vss cml_bias

* strobe, CML levels as strobe_rx gives them (vdd to vdd - vdd/3), into the last CML buffer
.param t0 = 1n
.param period = 1.25n
vstrobe_p strobe_in_p 0 pulse({vdd - vdd/3} {vdd} {t0 - 25p} 50p 50p {period/2 - 50p} {period})
vstrobe_n strobe_in_n 0 pulse({vdd} {vdd - vdd/3} {t0 - 25p} 50p 50p {period/2 - 50p} {period})
xbuf strobe_in_p strobe_in_n vbn buf_p buf_n vdd vss strobe_buf

* strobe tree, and the clock inputs of the other seven samplers (9.4 fF each, as in the lane)
xtree buf_p buf_n ck_p ck_n vss strobe_tree
cload_p ck_p vss 65.8f
cload_n ck_n vss 65.8f
bstrobe strobe 0 v = v(ck_p) - v(ck_n)

* Data are 1, 1, 0, 0 in successive bits, so both slicers decide both ways every period
* with the previous decision opposite. Each bit is centred 150 ps after its strobe source
* edge, where the slicer clock fires at tt, and holds its level for at least 200 ps either side.
.param centre = {0.87*vdd}
.param overdrive = 10m
vin in_src 0 pulse({centre - overdrive} {centre + overdrive} {t0 - 212.5p} 100p 100p 1.15n {2*period})
rin in_src in 24
vvref vref_src 0 {centre}
rvref vref_src vref 200
cvref vref vss 4p

* sampler, each output into a flop's D pin and 20 um of wire
xdut in vref ck_p ck_n q_rise q_fall vdd vss sampler
xflop_rise flop_rise_q flop_rise_qn vss q_rise vdd vdd vss sg13g2_dfrbp_1
xflop_fall flop_fall_q flop_fall_qn vss q_fall vdd vdd vss sg13g2_dfrbp_1
cw_q_rise q_rise vss 4f
cw_q_fall q_fall vss 4f

.control
set num_threads=1
tran 2p 9n 0 5p
let half = v(vdd)[0] / 2

* strobe port crossing to q at mid-supply, four periods after two of warm-up
meas tran cq_rise2 trig v(strobe) val=0 rise=1 td=3.5n targ v(q_rise) val=$&half cross=1 td=3.5n
meas tran cq_fall2 trig v(strobe) val=0 fall=1 td=4.125n targ v(q_fall) val=$&half cross=1 td=4.125n
meas tran cq_rise3 trig v(strobe) val=0 rise=1 td=4.75n targ v(q_rise) val=$&half cross=1 td=4.75n
meas tran cq_fall3 trig v(strobe) val=0 fall=1 td=5.375n targ v(q_fall) val=$&half cross=1 td=5.375n
meas tran cq_rise4 trig v(strobe) val=0 rise=1 td=6n targ v(q_rise) val=$&half cross=1 td=6n
meas tran cq_fall4 trig v(strobe) val=0 fall=1 td=6.625n targ v(q_fall) val=$&half cross=1 td=6.625n
meas tran cq_rise5 trig v(strobe) val=0 rise=1 td=7.25n targ v(q_rise) val=$&half cross=1 td=7.25n
meas tran cq_fall5 trig v(strobe) val=0 fall=1 td=7.875n targ v(q_fall) val=$&half cross=1 td=7.875n

* decisions read 550 ps after each strobe crossing, where a flop on the other edge takes them
meas tran level_rise2 find v(q_rise) at=4.1n
meas tran level_rise3 find v(q_rise) at=5.35n
meas tran level_fall2 find v(q_fall) at=4.725n
meas tran level_fall3 find v(q_fall) at=5.975n
let decision_errors = (level_rise2 lt half) + (level_rise3 gt half) + (level_fall2 lt half) + (level_fall3 gt half)

let worst = max(cq_rise2, cq_fall2)
let worst = max(worst, cq_rise3)
let worst = max(worst, cq_fall3)
let worst = max(worst, cq_rise4)
let worst = max(worst, cq_fall4)
let worst = max(worst, cq_rise5)
let worst = max(worst, cq_fall5)
let best = min(cq_rise2, cq_fall2)
let best = min(best, cq_rise3)
let best = min(best, cq_fall3)
let best = min(best, cq_rise4)
let best = min(best, cq_fall4)
let best = min(best, cq_rise5)
let best = min(best, cq_fall5)
let clk_to_q_ps = worst * 1e12
let fastest_ps = best * 1e12
print clk_to_q_ps fastest_ps decision_errors
.endc
.end
