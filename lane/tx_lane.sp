* tx_lane: one USTRO transmit lane
* The CMOS tree and dividers run on vddd, away from the CML blocks' vdd, so their switching
* current stays off the analog supply and each can be booked on its own.
.subckt tx_lane vdd vddd vss iref ck0 ck90 ck180 ck270 rstb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g56 clkword
+ b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6 bal swap cmp_short cmp_clk
+ cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn

* dividers, released stage by stage
* The first takes ck0 through the tree's local buffer (lck0).
Xdiv1 lck0 rstb clk3g125 clk3g125b rst1 vddd vss div2
Xdiv2 clk3g125 rst1 clk1g56 clk1g56b rst2 vddd vss div2
Xdiv3 clk1g56 rst2 clkword clkwordb rst3 vddd vss div2

* 16:4 tree
Xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g56 clk3g125 ck0 ck90 ck180 ck270
+ l0 l0b l1 l1b l2 l2b l3 l3b lck0 vddd vss tree16to4

* bias, select buffers, 4:1 mux and output stage
Xout vdd vss iref ck0 ck90 ck180 ck270 l0 l0b l1 l1b l2 l2b l3 l3b
+ b0 b1 b2 b3 b4 b5 b6 trim_sign m0 m1 m2 m3 m4 m5 m6 bal swap cmp_short cmp_clk
+ cmp_trim_sign c0 c1 c2 c3 c4 cmp_out padp padn tx_output

* route of the clocks to the logic
Cw_clk3g125 clk3g125 vss {0.15f*wire}
Cw_clk1g56 clk1g56 vss {0.15f*wire}
Cw_clkword clkword vss {0.15f*wire}
Cw_cmp_out cmp_out vss {0.15f*wire}
.ends tx_lane
