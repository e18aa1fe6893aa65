* tx_stage: pre-driver, driver, boost slices, trim DAC, pads and offset sense of one lane
* The lane and every output-stage bench instantiate this subcircuit, so they share one netlist.
* The dv_ parameters are the devices' threshold offsets in volts, for the benches' mismatch draws.
.subckt tx_stage inp inn bal b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6
+ swap cmp_short cmp_clk cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn vbn vdd vss
+ dv_pre_in1p=0 dv_pre_in1n=0 dv_pre_in2p=0 dv_pre_in2n=0
+ dv_drv_swp=0 dv_drv_swn=0
+ dv_boost_p0=0 dv_boost_n0=0 dv_boost_p1=0 dv_boost_n1=0 dv_boost_p2=0 dv_boost_n2=0
+ dv_boost_p3=0 dv_boost_n3=0 dv_boost_p4=0 dv_boost_n4=0 dv_boost_p5=0 dv_boost_n5=0 dv_boost_p6=0 dv_boost_n6=0
+ dv_dac_signp=0 dv_dac_signn=0 dv_dac_src0=0 dv_dac_src1=0 dv_dac_src2=0 dv_dac_src3=0 dv_dac_src4=0 dv_dac_src5=0
+ dv_dac_src6=0
+ dv_cmp_inp=0 dv_cmp_inn=0 dv_cmp_nlatp=0 dv_cmp_nlatn=0 dv_cmp_platp=0 dv_cmp_platn=0 dv_cmp_steerp=0 dv_cmp_steern=0

* output stage
Xpre inp inn bal prep pren pref vdd vss predrv_cml
+ dv_in1p={dv_pre_in1p} dv_in1n={dv_pre_in1n} dv_in2p={dv_pre_in2p} dv_in2n={dv_pre_in2n}
Xdrv prep pren bal padp padn pref vbn vdd vss driver_cml
+ dv_swp={dv_drv_swp} dv_swn={dv_drv_swn}
Xboost prep pren b0 b1 b2 b3 b4 b5 b6 padp padn pref vdd vss boost_cc
+ dv_p0={dv_boost_p0} dv_n0={dv_boost_n0} dv_p1={dv_boost_p1} dv_n1={dv_boost_n1}
+ dv_p2={dv_boost_p2} dv_n2={dv_boost_n2} dv_p3={dv_boost_p3} dv_n3={dv_boost_n3} dv_p4={dv_boost_p4} dv_n4={dv_boost_n4}
+ dv_p5={dv_boost_p5} dv_n5={dv_boost_n5} dv_p6={dv_boost_p6} dv_n6={dv_boost_n6}
Xtrim trim_sign m0 m1 m2 m3 m4 m5 m6 padp padn vbn vdd vss trim_dac
+ dv_signp={dv_dac_signp} dv_signn={dv_dac_signn} dv_src0={dv_dac_src0} dv_src1={dv_dac_src1} dv_src2={dv_dac_src2} dv_src3={dv_dac_src3}
+ dv_src4={dv_dac_src4} dv_src5={dv_dac_src5} dv_src6={dv_dac_src6}
Xpadp padp vss pad
Xpadn padn vss pad

* offset sense
* cmp_clk rests low in mission, so the comparator draws nothing, but its inputs load the pads.
Xchop padp padn swap cmp_short cmpp cmpn vdd vss chopper
Xcmp cmpp cmpn cmp_clk cmp_trim_sign c0 c1 c2 c3 c4 cmp_out vdd vss strongarm
+ dv_inp={dv_cmp_inp} dv_inn={dv_cmp_inn} dv_nlatp={dv_cmp_nlatp} dv_nlatn={dv_cmp_nlatn} dv_platp={dv_cmp_platp} dv_platn={dv_cmp_platn}
+ dv_steerp={dv_cmp_steerp} dv_steern={dv_cmp_steern}

* route between blocks
* Every cell already carries a wire load on each of its own ports. These add the run between
* blocks, so a net that joins two cells carries more than one estimate.
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_prep prep vss {0.15f*wire}
Cw_pren pren vss {0.15f*wire}
* the driver's reference to the pre-driver's and the slices' tail lines
Cw_pref pref vss {0.15f*wire}
Cw_padp padp vss {1f*wire}
Cw_padn padn vss {1f*wire}
Cw_cmpp cmpp vss {0.15f*wire}
Cw_cmpn cmpn vss {0.15f*wire}
.ends tx_stage
