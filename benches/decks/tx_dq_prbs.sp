* tx_dq, 64-bit PRBS7 into 48 ohm to vddq and 200 fF, tt
* Run from this folder with the PDK's ngspice .spiceinit beside it (PDK_ROOT and PDK set).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/ser_mux2.spice
.include ../../circuits/predriver.spice
.include ../../circuits/drv_leg.spice
.include ../../circuits/pad_esd.spice
.include ../../circuits/tx_dq.spice

* supplies
vdd_supply vdd 0 {vdd}
vddq_supply vddq 0 {vdd}
vss_tie vss 0 0

* codes 38/38 give about 240 ohm legs at tt
xtx in_d0 in_d1 in_d2 in_d3 in_ck400 in_ck400b in_ck800 in_ck800b vdd
+ vdd vss vss vdd vdd vss vdd vss vss vdd vdd vss pad vdd vddq vss tx_dq

* far-end load
rfar pad vddq 48
cfar pad 0 200f

* gearbox and clocks, bit 0 at the pad from 3.7875n
* s serializer drive
vs_d0 s_d0_pwl vss pwl(
+ 0.0000n 0 9.8600n 0 9.8900n {vdd} 12.3600n {vdd} 12.3900n 0 14.8600n 0 14.8900n {vdd} 19.8600n {vdd}
+ 19.8900n 0 24.8600n 0 24.8900n {vdd} 32.3600n {vdd} 32.3900n 0 34.8600n 0 34.8900n {vdd} 37.3600n {vdd}
+ 37.3900n 0 39.8600n 0 39.8900n {vdd}
+ )
xs_d0 in_d0 s_d0_pwl vdd vss sg13g2_buf_4
vs_d1 s_d1_pwl vss pwl(
+ 0.0000n 0 9.8600n 0 9.8900n {vdd} 12.3600n {vdd} 12.3900n 0 17.3600n 0 17.3900n {vdd} 19.8600n {vdd}
+ 19.8900n 0 24.8600n 0 24.8900n {vdd} 29.8600n {vdd} 29.8900n 0 32.3600n 0 32.3900n {vdd} 37.3600n {vdd}
+ 37.3900n 0 39.8600n 0 39.8900n {vdd}
+ )
xs_d1 in_d1 s_d1_pwl vdd vss sg13g2_buf_4
vs_d2 s_d2_pwl vss pwl(
+ 0.0000n 0 4.8600n 0 4.8900n {vdd} 7.3600n {vdd} 7.3900n 0 12.3600n 0 12.3900n {vdd} 14.8600n {vdd}
+ 14.8900n 0 17.3600n 0 17.3900n {vdd} 24.8600n {vdd} 24.8900n 0 27.3600n 0 27.3900n {vdd} 34.8600n {vdd}
+ 34.8900n 0 39.8600n 0 39.8900n {vdd}
+ )
xs_d2 in_d2 s_d2_pwl vdd vss sg13g2_buf_4
vs_d3 s_d3_pwl vss pwl(
+ 0.0000n 0 17.3600n 0 17.3900n {vdd} 19.8600n {vdd} 19.8900n 0 32.3600n 0 32.3900n {vdd} 37.3600n {vdd}
+ 37.3900n 0
+ )
xs_d3 in_d3 s_d3_pwl vdd vss sg13g2_buf_4
vs_ck400 s_ck400_pwl vss pwl(
+ 0.0000n 0 0.4850n 0 0.5150n {vdd} 1.7350n {vdd} 1.7650n 0 2.9850n 0 3.0150n {vdd} 4.2350n {vdd}
+ 4.2650n 0 5.4850n 0 5.5150n {vdd} 6.7350n {vdd} 6.7650n 0 7.9850n 0 8.0150n {vdd} 9.2350n {vdd}
+ 9.2650n 0 10.4850n 0 10.5150n {vdd} 11.7350n {vdd} 11.7650n 0 12.9850n 0 13.0150n {vdd} 14.2350n {vdd}
+ 14.2650n 0 15.4850n 0 15.5150n {vdd} 16.7350n {vdd} 16.7650n 0 17.9850n 0 18.0150n {vdd} 19.2350n {vdd}
+ 19.2650n 0 20.4850n 0 20.5150n {vdd} 21.7350n {vdd} 21.7650n 0 22.9850n 0 23.0150n {vdd} 24.2350n {vdd}
+ 24.2650n 0 25.4850n 0 25.5150n {vdd} 26.7350n {vdd} 26.7650n 0 27.9850n 0 28.0150n {vdd} 29.2350n {vdd}
+ 29.2650n 0 30.4850n 0 30.5150n {vdd} 31.7350n {vdd} 31.7650n 0 32.9850n 0 33.0150n {vdd} 34.2350n {vdd}
+ 34.2650n 0 35.4850n 0 35.5150n {vdd} 36.7350n {vdd} 36.7650n 0 37.9850n 0 38.0150n {vdd} 39.2350n {vdd}
+ 39.2650n 0 40.4850n 0 40.5150n {vdd} 41.7350n {vdd} 41.7650n 0 42.9850n 0 43.0150n {vdd} 44.2350n {vdd}
+ 44.2650n 0
+ )
xs_ck400 in_ck400 s_ck400_pwl vdd vss sg13g2_buf_4
vs_ck400b s_ck400b_pwl vss pwl(
+ 0.0000n {vdd} 0.4850n {vdd} 0.5150n 0 1.7350n 0 1.7650n {vdd} 2.9850n {vdd} 3.0150n 0 4.2350n 0
+ 4.2650n {vdd} 5.4850n {vdd} 5.5150n 0 6.7350n 0 6.7650n {vdd} 7.9850n {vdd} 8.0150n 0 9.2350n 0
+ 9.2650n {vdd} 10.4850n {vdd} 10.5150n 0 11.7350n 0 11.7650n {vdd} 12.9850n {vdd} 13.0150n 0 14.2350n 0
+ 14.2650n {vdd} 15.4850n {vdd} 15.5150n 0 16.7350n 0 16.7650n {vdd} 17.9850n {vdd} 18.0150n 0 19.2350n 0
+ 19.2650n {vdd} 20.4850n {vdd} 20.5150n 0 21.7350n 0 21.7650n {vdd} 22.9850n {vdd} 23.0150n 0 24.2350n 0
+ 24.2650n {vdd} 25.4850n {vdd} 25.5150n 0 26.7350n 0 26.7650n {vdd} 27.9850n {vdd} 28.0150n 0 29.2350n 0
+ 29.2650n {vdd} 30.4850n {vdd} 30.5150n 0 31.7350n 0 31.7650n {vdd} 32.9850n {vdd} 33.0150n 0 34.2350n 0
+ 34.2650n {vdd} 35.4850n {vdd} 35.5150n 0 36.7350n 0 36.7650n {vdd} 37.9850n {vdd} 38.0150n 0 39.2350n 0
+ 39.2650n {vdd} 40.4850n {vdd} 40.5150n 0 41.7350n 0 41.7650n {vdd} 42.9850n {vdd} 43.0150n 0 44.2350n 0
+ 44.2650n {vdd}
+ )
xs_ck400b in_ck400b s_ck400b_pwl vdd vss sg13g2_buf_4
vs_ck800 s_ck800_pwl vss pwl(
+ 0.0000n 0 0.8975n 0 0.9275n {vdd} 1.5225n {vdd} 1.5525n 0 2.1475n 0 2.1775n {vdd} 2.7725n {vdd}
+ 2.8025n 0 3.3975n 0 3.4275n {vdd} 4.0225n {vdd} 4.0525n 0 4.6475n 0 4.6775n {vdd} 5.2725n {vdd}
+ 5.3025n 0 5.8975n 0 5.9275n {vdd} 6.5225n {vdd} 6.5525n 0 7.1475n 0 7.1775n {vdd} 7.7725n {vdd}
+ 7.8025n 0 8.3975n 0 8.4275n {vdd} 9.0225n {vdd} 9.0525n 0 9.6475n 0 9.6775n {vdd} 10.2725n {vdd}
+ 10.3025n 0 10.8975n 0 10.9275n {vdd} 11.5225n {vdd} 11.5525n 0 12.1475n 0 12.1775n {vdd} 12.7725n {vdd}
+ 12.8025n 0 13.3975n 0 13.4275n {vdd} 14.0225n {vdd} 14.0525n 0 14.6475n 0 14.6775n {vdd} 15.2725n {vdd}
+ 15.3025n 0 15.8975n 0 15.9275n {vdd} 16.5225n {vdd} 16.5525n 0 17.1475n 0 17.1775n {vdd} 17.7725n {vdd}
+ 17.8025n 0 18.3975n 0 18.4275n {vdd} 19.0225n {vdd} 19.0525n 0 19.6475n 0 19.6775n {vdd} 20.2725n {vdd}
+ 20.3025n 0 20.8975n 0 20.9275n {vdd} 21.5225n {vdd} 21.5525n 0 22.1475n 0 22.1775n {vdd} 22.7725n {vdd}
+ 22.8025n 0 23.3975n 0 23.4275n {vdd} 24.0225n {vdd} 24.0525n 0 24.6475n 0 24.6775n {vdd} 25.2725n {vdd}
+ 25.3025n 0 25.8975n 0 25.9275n {vdd} 26.5225n {vdd} 26.5525n 0 27.1475n 0 27.1775n {vdd} 27.7725n {vdd}
+ 27.8025n 0 28.3975n 0 28.4275n {vdd} 29.0225n {vdd} 29.0525n 0 29.6475n 0 29.6775n {vdd} 30.2725n {vdd}
+ 30.3025n 0 30.8975n 0 30.9275n {vdd} 31.5225n {vdd} 31.5525n 0 32.1475n 0 32.1775n {vdd} 32.7725n {vdd}
+ 32.8025n 0 33.3975n 0 33.4275n {vdd} 34.0225n {vdd} 34.0525n 0 34.6475n 0 34.6775n {vdd} 35.2725n {vdd}
+ 35.3025n 0 35.8975n 0 35.9275n {vdd} 36.5225n {vdd} 36.5525n 0 37.1475n 0 37.1775n {vdd} 37.7725n {vdd}
+ 37.8025n 0 38.3975n 0 38.4275n {vdd} 39.0225n {vdd} 39.0525n 0 39.6475n 0 39.6775n {vdd} 40.2725n {vdd}
+ 40.3025n 0 40.8975n 0 40.9275n {vdd} 41.5225n {vdd} 41.5525n 0 42.1475n 0 42.1775n {vdd} 42.7725n {vdd}
+ 42.8025n 0 43.3975n 0 43.4275n {vdd} 44.0225n {vdd} 44.0525n 0 44.6475n 0 44.6775n {vdd} 45.2725n {vdd}
+ 45.3025n 0
+ )
xs_ck800 in_ck800 s_ck800_pwl vdd vss sg13g2_buf_4
vs_ck800b s_ck800b_pwl vss pwl(
+ 0.0000n {vdd} 0.8975n {vdd} 0.9275n 0 1.5225n 0 1.5525n {vdd} 2.1475n {vdd} 2.1775n 0 2.7725n 0
+ 2.8025n {vdd} 3.3975n {vdd} 3.4275n 0 4.0225n 0 4.0525n {vdd} 4.6475n {vdd} 4.6775n 0 5.2725n 0
+ 5.3025n {vdd} 5.8975n {vdd} 5.9275n 0 6.5225n 0 6.5525n {vdd} 7.1475n {vdd} 7.1775n 0 7.7725n 0
+ 7.8025n {vdd} 8.3975n {vdd} 8.4275n 0 9.0225n 0 9.0525n {vdd} 9.6475n {vdd} 9.6775n 0 10.2725n 0
+ 10.3025n {vdd} 10.8975n {vdd} 10.9275n 0 11.5225n 0 11.5525n {vdd} 12.1475n {vdd} 12.1775n 0 12.7725n 0
+ 12.8025n {vdd} 13.3975n {vdd} 13.4275n 0 14.0225n 0 14.0525n {vdd} 14.6475n {vdd} 14.6775n 0 15.2725n 0
+ 15.3025n {vdd} 15.8975n {vdd} 15.9275n 0 16.5225n 0 16.5525n {vdd} 17.1475n {vdd} 17.1775n 0 17.7725n 0
+ 17.8025n {vdd} 18.3975n {vdd} 18.4275n 0 19.0225n 0 19.0525n {vdd} 19.6475n {vdd} 19.6775n 0 20.2725n 0
+ 20.3025n {vdd} 20.8975n {vdd} 20.9275n 0 21.5225n 0 21.5525n {vdd} 22.1475n {vdd} 22.1775n 0 22.7725n 0
+ 22.8025n {vdd} 23.3975n {vdd} 23.4275n 0 24.0225n 0 24.0525n {vdd} 24.6475n {vdd} 24.6775n 0 25.2725n 0
+ 25.3025n {vdd} 25.8975n {vdd} 25.9275n 0 26.5225n 0 26.5525n {vdd} 27.1475n {vdd} 27.1775n 0 27.7725n 0
+ 27.8025n {vdd} 28.3975n {vdd} 28.4275n 0 29.0225n 0 29.0525n {vdd} 29.6475n {vdd} 29.6775n 0 30.2725n 0
+ 30.3025n {vdd} 30.8975n {vdd} 30.9275n 0 31.5225n 0 31.5525n {vdd} 32.1475n {vdd} 32.1775n 0 32.7725n 0
+ 32.8025n {vdd} 33.3975n {vdd} 33.4275n 0 34.0225n 0 34.0525n {vdd} 34.6475n {vdd} 34.6775n 0 35.2725n 0
+ 35.3025n {vdd} 35.8975n {vdd} 35.9275n 0 36.5225n 0 36.5525n {vdd} 37.1475n {vdd} 37.1775n 0 37.7725n 0
+ 37.8025n {vdd} 38.3975n {vdd} 38.4275n 0 39.0225n 0 39.0525n {vdd} 39.6475n {vdd} 39.6775n 0 40.2725n 0
+ 40.3025n {vdd} 40.8975n {vdd} 40.9275n 0 41.5225n 0 41.5525n {vdd} 42.1475n {vdd} 42.1775n 0 42.7725n 0
+ 42.8025n {vdd} 43.3975n {vdd} 43.4275n 0 44.0225n 0 44.0525n {vdd} 44.6475n {vdd} 44.6775n 0 45.2725n 0
+ 45.3025n {vdd}
+ )
xs_ck800b in_ck800b s_ck800b_pwl vdd vss sg13g2_buf_4

.control
tran 2p 45.0375n 0 5p
* bit 0 to 5 are zeros, bits 24 to 27 are ones
meas tran pad_low find v(pad) at=7.2250n
meas tran pad_high find v(pad) at=20.9750n
* bit 6 is the first one: a rising edge through every stage
meas tran ck800_to_data trig v(in_ck800) val=0.6 td=7.0625n rise=1 targ v(xtx.data) val=0.6 td=7.0625n rise=1
meas tran ck800_source_to_pad trig v(s_ck800_pwl) val=0.6 td=7.0625n rise=1 targ v(pad) val=0.9 td=7.0625n rise=1
meas tran pad_rise trig v(pad) val=0.72 td=7.1625n rise=1 targ v(pad) val=1.08 td=7.1625n rise=1
meas tran pad_fall trig v(pad) val=1.08 td=7.1625n fall=1 targ v(pad) val=0.72 td=7.1625n fall=1
wrdata tx_dq_prbs.dat v(in_ck800) v(xtx.data) v(pad)
.endc
.end
