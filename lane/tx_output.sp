* tx_output: bias, select buffers, 4:1 mux, output stage and offset sense of one lane
* The lane model characterises this same subcircuit, so the lane and the model share one netlist
* of the output path. The driver bench loads it too, and the offset bench loads tx_stage on its
* own.
.subckt tx_output vdd vss iref ck0 ck90 ck180 ck270 l0 l0b l1 l1b l2 l2b l3 l3b
+ b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6 bal swap cmp_short cmp_clk
+ cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn

* bias
Xbias iref vbn vdd vss bias

* select k is high while ck_k is high and ck_k+90 is low
Xsel0 ck180 ck90 s0 s0b vbn vdd vss ckbuf_cml
Xsel1 ck270 ck180 s1 s1b vbn vdd vss ckbuf_cml
Xsel2 ck0 ck270 s2 s2b vbn vdd vss ckbuf_cml
Xsel3 ck90 ck0 s3 s3b vbn vdd vss ckbuf_cml

* 4:1
Xmux l0 l0b l1 l1b l2 l2b l3 l3b s0 s1 s2 s3 muxp muxn vbn vdd vss mux4_cml

* output stage and offset sense
Xstage muxp muxn bal b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6
+ swap cmp_short cmp_clk cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn vbn vdd vss tx_stage

* route between blocks
* Every cell already carries a wire load on each of its own ports. These add the run between
* blocks, so a net that joins two cells carries more than one estimate.
Cw_ck0 ck0 vss {1f*wire}
Cw_ck90 ck90 vss {1f*wire}
Cw_ck180 ck180 vss {1f*wire}
Cw_ck270 ck270 vss {1f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
.ends tx_output
