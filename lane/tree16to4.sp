* tree16to4: 16:4 serialiser tree with lane retiming
* The 16:8 stage samples d on the falling edge of clk1g56. The 8:4 stage runs on clk84, clk3g125
* taken again on the local ck0 a whole period after the edge that moved it, so the 8:4 samples
* 320 ps after the clk3g125 rise that moves the 16:8 stage. Rank one takes all four lanes one
* buffer after the next local ck0 and rank two on the local ck0 after that, and each lane is then
* handed on by 120 ps or a whole period to the phase that centres it on its own 4:1 window.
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
* clk3g125 changes one divider delay after lck0 (89 ps at ss with wire = 2) and is taken on the
* next lck0, so no half cycle holds the divider. A static flop drives the four ser2 clock pins.
Xclk84 clk3g125 lck0 clk84 vdd vss staticflop fins=24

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

* lane buffers
* The ser2 output stacks rise in about 110 ps at ss with wire = 2, and a flop fed by that edge
* took a wrong bit with 60 ps of separation left, so each lane reaches rank one through a buffer.
Xsharp0 lane0 buffered0 vdd vss databuf
Xsharp1 lane1 buffered1 vdd vss databuf
Xsharp2 lane2 buffered2 vdd vss databuf
Xsharp3 lane3 buffered3 vdd vss databuf

* rank one on lck0, one buffer later
* The lanes change one flop, one latch and one buffer delay after lck0 and are taken a period
* later. That launch grows more from ff to ss than the hold it leaves at ff, so rank one takes its
* clock through a second buffer, whose delay grows with the launch.
Xbufrank1 lck0 rank1ck vdd vss ckbuf_cmos
Xalign0 buffered0 rank1ck align0 vdd vss staticflop
Xalign1 buffered1 rank1ck align1 vdd vss staticflop
Xalign2 buffered2 rank1ck align2 vdd vss staticflop
Xalign3 buffered3 rank1ck align3 vdd vss staticflop

* rank two on lck0
* Rank one settles one buffer and one flop delay after lck0, too late at ss with doubled wire
* loads for the lck270 edge 120 ps on, so every lane waits for the next lck0.
Xstep0 align0 lck0 step0 vdd vss staticflop
Xstep1 align1 lck0 step1 vdd vss staticflop
Xstep2 align2 lck0 step2 vdd vss staticflop
Xstep3 align3 lck0 step3 vdd vss staticflop

* lane hops
* Lane k leaves on the rising edge of lck(k+1), 120 ps ahead of its window, so that the local
* buffer's and the flop's delays leave it near the middle of the gap between its windows. Each
* hop is 120 ps, which moves a lane back one phase, or a whole period. Lane k therefore takes
* 360 + 40 k ps from rank two to its output. Every output flop is fed by a 120 ps hop.
* A whole-period hop between two lane flops holds only the launching flop's clock-to-q, about
* 12 ps at ff, so its data pass a buffer, which adds about 7 ps there.
Xmid0 step0 lck270 mid0 vdd vss staticflop
Xlate0 mid0 lck180 late0 vdd vss staticflop
Xout0 late0 lck90 l0 l0b vdd vss outflop

Xmid1 step1 lck270 mid1 vdd vss staticflop
Xdelaymid1 mid1 midbuf1 vdd vss databuf
Xlate1 midbuf1 lck270 late1 vdd vss staticflop
Xout1 late1 lck180 l1 l1b vdd vss outflop

Xdelaystep2 step2 stepbuf2 vdd vss databuf
Xmid2 stepbuf2 lck0 mid2 vdd vss staticflop
Xdelaymid2 mid2 midbuf2 vdd vss databuf
Xlate2 midbuf2 lck0 late2 vdd vss staticflop
Xout2 late2 lck270 l2 l2b vdd vss outflop

Xmid3 step3 lck270 mid3 vdd vss staticflop
Xlate3 mid3 lck180 late3 vdd vss staticflop
Xlast3 late3 lck90 last3 vdd vss staticflop
Xout3 last3 lck0 l3 l3b vdd vss outflop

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
Cw_buffered0 buffered0 vss {0.15f*wire}
Cw_buffered1 buffered1 vss {0.15f*wire}
Cw_buffered2 buffered2 vss {0.15f*wire}
Cw_buffered3 buffered3 vss {0.15f*wire}
Cw_align0 align0 vss {0.15f*wire}
Cw_align1 align1 vss {0.15f*wire}
Cw_align2 align2 vss {0.15f*wire}
Cw_align3 align3 vss {0.15f*wire}
Cw_step0 step0 vss {0.15f*wire}
Cw_step1 step1 vss {0.15f*wire}
Cw_step2 step2 vss {0.15f*wire}
Cw_step3 step3 vss {0.15f*wire}
Cw_stepbuf2 stepbuf2 vss {0.15f*wire}
Cw_mid0 mid0 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_midbuf1 midbuf1 vss {0.15f*wire}
Cw_midbuf2 midbuf2 vss {0.15f*wire}
Cw_late0 late0 vss {0.15f*wire}
Cw_late1 late1 vss {0.15f*wire}
Cw_late2 late2 vss {0.15f*wire}
Cw_late3 late3 vss {0.15f*wire}
Cw_last3 last3 vss {0.15f*wire}
Cw_l0 l0 vss {0.15f*wire}
Cw_l0b l0b vss {0.15f*wire}
Cw_l1 l1 vss {0.15f*wire}
Cw_l1b l1b vss {0.15f*wire}
Cw_l2 l2 vss {0.15f*wire}
Cw_l2b l2b vss {0.15f*wire}
Cw_l3 l3 vss {0.15f*wire}
Cw_l3b l3b vss {0.15f*wire}
.ends tree16to4
