* tree16to4: 16:4 serialiser tree with lane retiming
* The 16:8 stage samples d on the falling edge of clk1g56. The 8:4 stage runs on clk84, clk3g125
* taken again on ck270, so it samples a whole clk3g125 cycle after the 16:8 launch and its own
* edges sit one flop delay after ck270. Rank one takes all four lanes one buffer after the next
* ck270 and rank two on the ck270 after that, and each lane is then handed to the phase that
* centres it on its own 4:1 window.
.subckt tree16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ clk1g56 clk3g125 ck0 ck90 ck180 ck270 l0 l0b l1 l1b l2 l2b l3 l3b lck0 vdd vss

* local phases
* One buffer a phase, so the four phase inputs carry the same load. lck0 also clocks the first
* divider outside.
Xbuf0 ck0 lck0 vdd vss ckbuf_cmos
Xbuf90 ck90 lck90 vdd vss ckbuf_cmos
Xbuf180 ck180 lck180 vdd vss ckbuf_cmos
Xbuf270 ck270 lck270 vdd vss ckbuf_cmos

* 8:4 clock
* clk3g125 changes one divider delay after lck0 and is taken on lck270, 120 ps later. The 8:4
* samples on the falling edge of clk84, one clk3g125 cycle less 40 ps after the clk3g125 rise
* that moved the 16:8 stage. A ckflop drives the four ser2 clock pins, because a retime output
* stage left the lanes changing up to 135 ps after lck270 at ss with doubled wire loads.
Xclk84 clk3g125 lck270 clk84 vdd vss ckflop


* 16:8 on clk1g56, bit k then bit k+8
Xfirst0 d0 d8 clk1g56 first0 vdd vss ser2
Xsecond0 d4 d12 clk1g56 second0 vdd vss ser2
Xfirst1 d1 d9 clk1g56 first1 vdd vss ser2
Xsecond1 d5 d13 clk1g56 second1 vdd vss ser2
Xfirst2 d2 d10 clk1g56 first2 vdd vss ser2
Xsecond2 d6 d14 clk1g56 second2 vdd vss ser2
Xfirst3 d3 d11 clk1g56 first3 vdd vss ser2
Xsecond3 d7 d15 clk1g56 second3 vdd vss ser2

* 8:4 on clk84, lane k carries bits k, k+4, k+8, k+12
Xlane0 first0 second0 clk84 lane0 vdd vss ser2
Xlane1 first1 second1 clk84 lane1 vdd vss ser2
Xlane2 first2 second2 clk84 lane2 vdd vss ser2
Xlane3 first3 second3 clk84 lane3 vdd vss ser2

* rank one on lck270, one buffer later
* The 8:4 lanes change one flop and one latch delay after lck270 and are taken on the next one.
* That launch grows more from ff to ss than the hold it leaves at ff, so rank one takes its
* clock through a second buffer, whose delay grows with the launch. Rank one is made of ckflops,
* whose short clock-to-q leaves rank two most of its 160 ps.
Xbufrank1 lck270 rank1ck vdd vss ckbuf_cmos
Xalign0 lane0 rank1ck align0 vdd vss ckflop
Xalign1 lane1 rank1ck align1 vdd vss ckflop
Xalign2 lane2 rank1ck align2 vdd vss ckflop
Xalign3 lane3 rank1ck align3 vdd vss ckflop

* rank two on lck270
* Rank one settles one buffer and one flop delay after lck270, too late at ss with doubled wire
* loads for a phase 120 ps on, so every lane waits for the next lck270. That gives 160 ps less
* that delay, and at ff it leaves the buffer and a clock-to-q as hold.
Xstep0 align0 lck270 step0 stepb0 vdd vss retime
Xstep1 align1 lck270 step1 stepb1 vdd vss retime
Xstep2 align2 lck270 step2 stepb2 vdd vss retime
Xstep3 align3 lck270 step3 stepb3 vdd vss retime

* lane outputs
* Lane k leaves on the rising edge of lck(k+1), 120 ps ahead of its window, so that the local
* buffer's and the flop's delays leave it near the middle of the gap between its windows. At ss
* with doubled wire loads a flop's clock-to-q reaches about 75 ps, so no hand-off below is on a
* phase 80 ps after its launch: each is 120 ps or a whole period. Rank two costs one period, so
* every lane leaves one period later than with rank one straight into these ranks. The output
* flops have a stronger slave, because a retime flop's clock-to-q left the lanes changing within
* 15 ps of their windows at the slow corners with doubled wire loads.
Xmid0 step0 lck180 mid0 midb0 vdd vss retime
Xout0 mid0 lck90 l0 l0b vdd vss outflop
Xmid1 step1 lck270 mid1 midb1 vdd vss retime
Xout1 mid1 lck180 l1 l1b vdd vss outflop
Xmid2 step2 lck270 mid2 midb2 vdd vss retime
Xout2 mid2 lck270 l2 l2b vdd vss outflop
Xmid3 step3 lck180 mid3 midb3 vdd vss retime
Xlate3 mid3 lck90 late3 lateb3 vdd vss retime
Xout3 late3 lck0 l3 l3b vdd vss outflop

* wire load
* The local phases and clk84 each reach several clock pins, so they get a phase net's route.
Cw_lck0 lck0 vss {1f*wire}
Cw_lck90 lck90 vss {1f*wire}
Cw_lck180 lck180 vss {1f*wire}
Cw_lck270 lck270 vss {1f*wire}
Cw_clk84 clk84 vss {1f*wire}
Cw_rank1ck rank1ck vss {1f*wire}
Cw_first0 first0 vss {0.15f*wire}
Cw_second0 second0 vss {0.15f*wire}
Cw_first1 first1 vss {0.15f*wire}
Cw_second1 second1 vss {0.15f*wire}
Cw_first2 first2 vss {0.15f*wire}
Cw_second2 second2 vss {0.15f*wire}
Cw_first3 first3 vss {0.15f*wire}
Cw_second3 second3 vss {0.15f*wire}
Cw_lane0 lane0 vss {0.15f*wire}
Cw_lane1 lane1 vss {0.15f*wire}
Cw_lane2 lane2 vss {0.15f*wire}
Cw_lane3 lane3 vss {0.15f*wire}
Cw_align0 align0 vss {0.15f*wire}
Cw_align1 align1 vss {0.15f*wire}
Cw_align2 align2 vss {0.15f*wire}
Cw_align3 align3 vss {0.15f*wire}
Cw_step0 step0 vss {0.15f*wire}
Cw_stepb0 stepb0 vss {0.15f*wire}
Cw_step1 step1 vss {0.15f*wire}
Cw_stepb1 stepb1 vss {0.15f*wire}
Cw_step2 step2 vss {0.15f*wire}
Cw_stepb2 stepb2 vss {0.15f*wire}
Cw_step3 step3 vss {0.15f*wire}
Cw_stepb3 stepb3 vss {0.15f*wire}
Cw_mid0 mid0 vss {0.15f*wire}
Cw_midb0 midb0 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_midb1 midb1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_midb2 midb2 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_midb3 midb3 vss {0.15f*wire}
Cw_late3 late3 vss {0.15f*wire}
Cw_lateb3 lateb3 vss {0.15f*wire}
Cw_l0 l0 vss {0.15f*wire}
Cw_l0b l0b vss {0.15f*wire}
Cw_l1 l1 vss {0.15f*wire}
Cw_l1b l1b vss {0.15f*wire}
Cw_l2 l2 vss {0.15f*wire}
Cw_l2b l2b vss {0.15f*wire}
Cw_l3 l3 vss {0.15f*wire}
Cw_l3b l3b vss {0.15f*wire}
.ends tree16to4
