tree16to4 and the div2 chain with PRBS7 words from kit flops, lanes into the 4:1 mux
* The tree bench's script runs it with the corner's header and the bench's cells in place of the
* first two includes, the kit's extracted DFFHQNx1 among them.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include lane/tree16to4.sp

* supplies, split to book power
* The CML supply is steady from the start, so the bias begins at its operating point. The CMOS
* supplies ramp up from zero, because the tree's latch loops have no operating point at ss_cold
* and ff. rstb holds the dividers until the ramp is long over.
Vcml vdd 0 {vdd}
Vtree vddt 0 PWL(0 0 50p {vdd})
Vdiv vddd 0 PWL(0 0 50p {vdd})
Vsrc vdds 0 PWL(0 0 50p {vdd})
Iref vdd iref 50u

* quadrature phases, 50 % rising at 10, 50, 90 and 130 ps
Vck0 ck0s 0 PULSE(0 {vdd} 0p 20p 20p 60p 160p)
Rck0 ck0s ck0 {100*rscale}
Cw_ck0 ck0 0 {1f*wire}
Vck90 ck90s 0 PULSE(0 {vdd} 40p 20p 20p 60p 160p)
Rck90 ck90s ck90 {100*rscale}
Cw_ck90 ck90 0 {1f*wire}
Vck180 ck180s 0 PULSE(0 {vdd} 80p 20p 20p 60p 160p)
Rck180 ck180s ck180 {100*rscale}
Cw_ck180 ck180 0 {1f*wire}
Vck270 ck270s 0 PULSE(0 {vdd} 120p 20p 20p 60p 160p)
Rck270 ck270s ck270 {100*rscale}
Cw_ck270 ck270 0 {1f*wire}

* reset released at 410 ps, midway between ck0 edges
Vrstb rstbs 0 PWL(0 0 400p 0 420p {vdd})
Rrstb rstbs rstb {100*rscale}
Cw_rstb rstb 0 {0.15f*wire}

* divider chain, the first stage on the tree's local ck0
Xdiv1 lck0 rstb clk3g125 clk3g125b reset1 vddd 0 div2
Xdiv2 clk3g125 reset1 clk1g56 clk1g56b reset2 vddd 0 div2
Xdiv3 clk1g56 reset2 clkword clkwordb reset3 vddd 0 div2
Cw_clk3g125 clk3g125 0 {1f*wire}
Cw_clk1g56 clk1g56 0 {1f*wire}
Cw_clkword clkword 0 {1f*wire}
Cw_clk3g125b clk3g125b 0 {0.15f*wire}
Cw_clk1g56b clk1g56b 0 {0.15f*wire}
Cw_clkwordb clkwordb 0 {0.15f*wire}
Cw_reset1 reset1 0 {0.15f*wire}
Cw_reset2 reset2 0 {0.15f*wire}
Cw_reset3 reset3 0 {0.15f*wire}
* clock pins of the logic's flops besides the sixteen below
Clogic clk1g56 0 {3f*cscale}
Cword clkword 0 {3f*cscale}

* logic output register
* Kit flops on clk1g56 launch the words as the logic does. signoff supplies the kit's extracted
* DFFHQNx1, whose pins run vss, vdd, clk, d, qn. Word w is set on D 320 ps after the
* nominal clk1g56 rise at tt (1100 + 640 w ps), half a word period from every corner's edge.
* The flops give QN, so each source carries the complement of the bit. It ramps up with the
* supplies, so that every CMOS node starts from zero.
Vdin0 din0 0 PWL(0 0 50p {vdd} 3980p {vdd} 3995p 0)
Xflop0 0 vdds clk1g56 din0 d0 DFFHQNx1_ASAP7_75t_L
Cw_d0 d0 0 {0.15f*wire}
Vdin1 din1 0 PWL(0 0 50p {vdd} 2700p {vdd} 2715p 0 3340p 0 3355p {vdd} 3980p {vdd} 3995p 0 4620p 0 4635p {vdd})
Xflop1 0 vdds clk1g56 din1 d1 DFFHQNx1_ASAP7_75t_L
Cw_d1 d1 0 {0.15f*wire}
Vdin2 din2 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0 3980p 0 3995p {vdd})
Xflop2 0 vdds clk1g56 din2 d2 DFFHQNx1_ASAP7_75t_L
Cw_d2 d2 0 {0.15f*wire}
Vdin3 din3 0 PWL(0 0 50p {vdd} 2700p {vdd} 2715p 0 3340p 0 3355p {vdd} 3980p {vdd} 3995p 0)
Xflop3 0 vdds clk1g56 din3 d3 DFFHQNx1_ASAP7_75t_L
Cw_d3 d3 0 {0.15f*wire}
Vdin4 din4 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0 3340p 0 3355p {vdd} 3980p {vdd} 3995p 0 4620p 0 4635p {vdd})
Xflop4 0 vdds clk1g56 din4 d4 DFFHQNx1_ASAP7_75t_L
Cw_d4 d4 0 {0.15f*wire}
Vdin5 din5 0 PWL(0 0 50p {vdd} 2060p {vdd} 2075p 0)
Xflop5 0 vdds clk1g56 din5 d5 DFFHQNx1_ASAP7_75t_L
Cw_d5 d5 0 {0.15f*wire}
Vdin6 din6 0 PWL(0 0 50p 0 1420p 0 1435p {vdd} 3980p {vdd} 3995p 0)
Xflop6 0 vdds clk1g56 din6 d6 DFFHQNx1_ASAP7_75t_L
Cw_d6 d6 0 {0.15f*wire}
Vdin7 din7 0 PWL(0 0 50p {vdd} 2700p {vdd} 2715p 0 3340p 0 3355p {vdd} 4620p {vdd} 4635p 0)
Xflop7 0 vdds clk1g56 din7 d7 DFFHQNx1_ASAP7_75t_L
Cw_d7 d7 0 {0.15f*wire}
Vdin8 din8 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0 2700p 0 2715p {vdd} 3340p {vdd} 3355p 0 4620p 0 4635p {vdd})
Xflop8 0 vdds clk1g56 din8 d8 DFFHQNx1_ASAP7_75t_L
Cw_d8 d8 0 {0.15f*wire}
Vdin9 din9 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0 2700p 0 2715p {vdd} 3340p {vdd} 3355p 0)
Xflop9 0 vdds clk1g56 din9 d9 DFFHQNx1_ASAP7_75t_L
Cw_d9 d9 0 {0.15f*wire}
Vdin10 din10 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0 2700p 0 2715p {vdd} 4620p {vdd} 4635p 0)
Xflop10 0 vdds clk1g56 din10 d10 DFFHQNx1_ASAP7_75t_L
Cw_d10 d10 0 {0.15f*wire}
Vdin11 din11 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0 2060p 0 2075p {vdd} 3340p {vdd} 3355p 0 3980p 0 3995p {vdd} 4620p {vdd} 4635p 0)
Xflop11 0 vdds clk1g56 din11 d11 DFFHQNx1_ASAP7_75t_L
Cw_d11 d11 0 {0.15f*wire}
Vdin12 din12 0 PWL(0 0 50p 0 1420p 0 1435p {vdd} 2060p {vdd} 2075p 0 3980p 0 3995p {vdd})
Xflop12 0 vdds clk1g56 din12 d12 DFFHQNx1_ASAP7_75t_L
Cw_d12 d12 0 {0.15f*wire}
Vdin13 din13 0 PWL(0 0 50p 0 1420p 0 1435p {vdd} 2700p {vdd} 2715p 0 3340p 0 3355p {vdd} 3980p {vdd} 3995p 0 4620p 0 4635p {vdd})
Xflop13 0 vdds clk1g56 din13 d13 DFFHQNx1_ASAP7_75t_L
Cw_d13 d13 0 {0.15f*wire}
Vdin14 din14 0 PWL(0 0 50p {vdd} 1420p {vdd} 1435p 0)
Xflop14 0 vdds clk1g56 din14 d14 DFFHQNx1_ASAP7_75t_L
Cw_d14 d14 0 {0.15f*wire}
Vdin15 din15 0 PWL(0 0 50p {vdd} 4620p {vdd} 4635p 0)
Xflop15 0 vdds clk1g56 din15 d15 DFFHQNx1_ASAP7_75t_L
Cw_d15 d15 0 {0.15f*wire}

* tree
Xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g56 clk3g125 ck0 ck90 ck180 ck270
+ l0 l0b l1 l1b l2 l2b l3 l3b lck0 vddt 0 tree16to4

* next stage: bias, select buffers and the 4:1 mux, as in the lane
Xbias iref vbn vdd 0 bias
Xsel0 ck180 ck90 s0 s0b vbn vdd 0 ckbuf_cml
Xsel1 ck270 ck180 s1 s1b vbn vdd 0 ckbuf_cml
Xsel2 ck0 ck270 s2 s2b vbn vdd 0 ckbuf_cml
Xsel3 ck90 ck0 s3 s3b vbn vdd 0 ckbuf_cml
Xmux l0 l0b l1 l1b l2 l2b l3 l3b s0 s1 s2 s3 muxp muxn vbn vdd 0 mux4_cml
Cw_vbn vbn 0 {0.15f*wire}
Cw_s0 s0 0 {0.15f*wire}
Cw_s1 s1 0 {0.15f*wire}
Cw_s2 s2 0 {0.15f*wire}
Cw_s3 s3 0 {0.15f*wire}
Cw_muxp muxp 0 {0.15f*wire}
Cw_muxn muxn 0 {0.15f*wire}

* route from the tree to the mux
Cw_l0 l0 0 {0.5f*wire}
Cw_l0b l0b 0 {0.5f*wire}
Cw_l1 l1 0 {0.5f*wire}
Cw_l1b l1b 0 {0.5f*wire}
Cw_l2 l2 0 {0.5f*wire}
Cw_l2b l2b 0 {0.5f*wire}
Cw_l3 l3 0 {0.5f*wire}
Cw_l3b l3b 0 {0.5f*wire}

* saved nets, which keep the measures below quick
.save v(vddt) v(vbn) v(rstb) v(reset1) v(reset2) v(lck0) v(clk3g125) v(clk1g56) v(clkword)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.save v(xtree.first0) v(xtree.second0) v(xtree.first1) v(xtree.second1) v(xtree.first2) v(xtree.second2)
.save v(xtree.first3) v(xtree.second3) v(xtree.lane0) v(xtree.lane1) v(xtree.lane2) v(xtree.lane3)
.save v(xtree.buffered0) v(xtree.buffered1) v(xtree.buffered2) v(xtree.buffered3)
.save v(xtree.align0) v(xtree.align1) v(xtree.align2) v(xtree.align3) v(xtree.step0) v(xtree.step1)
.save v(xtree.step2) v(xtree.step3) v(xtree.stepbuf2) v(xtree.mid0) v(xtree.mid1) v(xtree.mid2) v(xtree.mid3)
.save v(xtree.midbuf1) v(xtree.midbuf2) v(xtree.late0) v(xtree.late1) v(xtree.late2) v(xtree.late3) v(xtree.last3)
.save v(xtree.clk84) v(xtree.lck90) v(xtree.lck180) v(xtree.lck270) v(xtree.rank1ck)
.save v(l0) v(l0b) v(l1) v(l1b) v(l2) v(l2b) v(l3) v(l3b) v(s0) v(s1) v(s2) v(s3)
.save i(vcml) i(vtree) i(vdiv)

* The stack nodes of the off latches float at ff and stall the solver, so every node gets 1 Tohm.
.options rshunt=1e12 klu
* A 2 ps ceiling moved every margin by 0.12 ps at most against the 1 ps print step, at half the CPU.
* A 3 ps ceiling then moved every setup, hold and window margin by 0.18 ps or less against 2 ps
* at the four corners and at ss and ss_cold with wire = 2, with 23% fewer time points, and ran at
* tt with wire = 2 and at the eight crossed corners too. At 4 ps the tt run stopped on a time step
* too small at the first divider's clock.
.tran 1p 5690p 0 3p

.control
run

* A failed meas leaves its vector as it was, so every measure below is set to 1e30 first
* and the run stops with an error where one still holds it.
foreach name supply clk3g125_rise clk1g56_rise clkword_rise
  let $name = 1e30
end
meas tran supply find v(vddt) at=100p
let half = supply/2
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let nbits = length(bits)
let compared = 0
let dl0 = v(l0) - v(l0b)
let dl1 = v(l1) - v(l1b)
let dl2 = v(l2) - v(l2b)
let dl3 = v(l3) - v(l3b)

* divider release
* Edges are counted from 450 ps, after the supply ramp, where an output can follow the rising supply.
* rstb is taken on the lck0 rise near 490 ps, and each stage toggles first on the second rise of
* its clock after its reset input, so clk3g125 rises first after the lck0 rise near 650 ps,
* clk1g56 after the second clk3g125 rise and clkword after the second clk1g56 rise. A first
* rise more than one period of its clock after that edge is a release that slipped.
foreach name lck0_rise clk3g125_second clk1g56_second
  let $name = 1e30
end
meas tran clk3g125_rise when v(clk3g125)=half rise=1 from=450p
meas tran clk1g56_rise when v(clk1g56)=half rise=1 from=450p
meas tran clkword_rise when v(clkword)=half rise=1 from=450p
meas tran lck0_rise when v(lck0)=half rise=1 from=600p
meas tran clk3g125_second when v(clk3g125)=half rise=2 from=450p
meas tran clk1g56_second when v(clk1g56)=half rise=2 from=450p
foreach name supply clk3g125_rise clk1g56_rise clkword_rise lck0_rise clk3g125_second clk1g56_second
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
let div1_delay = clk3g125_rise - lck0_rise
let div2_delay = clk1g56_rise - clk3g125_second
let div3_delay = clkword_rise - clk1g56_second
let slips = 0
if div1_delay lt 0 or div1_delay gt 160e-12
  let slips = slips + 1
end
if div2_delay lt 0 or div2_delay gt 320e-12
  let slips = slips + 1
end
if div3_delay lt 0 or div3_delay gt 640e-12
  let slips = slips + 1
end
let div1_delay_ps = div1_delay*1e12
let div2_delay_ps = div2_delay*1e12
let div3_delay_ps = div3_delay*1e12
let clkword_after_rstb_ps = (clkword_rise - 410e-12)*1e12

* release margins
* div1 takes rstb on a running lck0, so it has a rise on both sides. div2 and div3 take their
* reset while their clock is still held low, and their hold is counted from one clock period
* before the rise that takes it, where a running clock would have had its edge.
let release_rstb = 1e30
let release_reset1 = 1e30
let release_reset2 = 1e30
let take1 = 1e30
let take2 = 1e30
let take3 = 1e30
let before1 = 1e30
meas tran release_rstb when v(rstb)=half rise=1 from=300p
meas tran release_reset1 when v(reset1)=half rise=1 from=300p
meas tran release_reset2 when v(reset2)=half rise=1 from=300p
meas tran take1 when v(lck0)=half rise=1 from=$&release_rstb
meas tran before1 when v(lck0)=half rise=last to=$&release_rstb
meas tran take2 when v(clk3g125)=half rise=1 from=$&release_reset1
meas tran take3 when v(clk1g56)=half rise=1 from=$&release_reset2
foreach name release_rstb release_reset1 release_reset2 take1 take2 take3 before1
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
let release1_setup_ps = (take1 - release_rstb)*1e12
let release1_hold_ps = (release_rstb - before1)*1e12
let release2_setup_ps = (take2 - release_reset1)*1e12
let release2_hold_ps = (release_reset1 - take2 + 320e-12)*1e12
let release3_setup_ps = (take3 - release_reset2)*1e12
let release3_hold_ps = (release_reset2 - take3 + 640e-12)*1e12

* hand-off separations
* Every crossing of a data net between two sampling edges at its cell's clock pin is timed
* against both: setup to the later edge, hold from the earlier. Setup counts for the direction of
* the last crossing and hold for the level held at the earlier edge, so each is filed under the
* data that its capture cell took, rising or falling, and under the capture pair that the bench
* characterises for that cell. The span starts as word 0 enters the tree. A net may hold its
* level over the five words, but a pair without a crossing of each kind is an error.
set handoff_data = ( d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 xtree.first0 xtree.second0 xtree.first1 xtree.second1 xtree.first2 xtree.second2 xtree.first3 xtree.second3 xtree.buffered0 xtree.buffered1 xtree.buffered2 xtree.buffered3 xtree.align0 xtree.align1 xtree.align2 xtree.align3 xtree.step0 xtree.mid0 xtree.late0 xtree.step1 xtree.midbuf1 xtree.late1 xtree.stepbuf2 xtree.midbuf2 xtree.late2 xtree.step3 xtree.mid3 xtree.late3 xtree.last3 clk3g125 )
set handoff_clock = ( clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 clk1g56 xtree.clk84 xtree.clk84 xtree.clk84 xtree.clk84 xtree.clk84 xtree.clk84 xtree.clk84 xtree.clk84 xtree.rank1ck xtree.rank1ck xtree.rank1ck xtree.rank1ck lck0 lck0 lck0 lck0 xtree.lck270 xtree.lck180 xtree.lck90 xtree.lck270 xtree.lck270 xtree.lck180 lck0 lck0 xtree.lck270 xtree.lck270 xtree.lck180 xtree.lck90 lck0 lck0 )
set handoff_edge = ( fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall fall rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise )
* pairs: the 16:8 a and b inputs, the 8:4 a and b inputs, rank one, rank two, a lane flop after a
* lane flop, one after a lane flop and a buffer, an output flop after a lane flop, and the clk84 flop
set pair_names = ( ser168_a ser168_b ser84_a ser84_b rank1 rank2 rank3_flop rank3_buffered rank3_outflop clk84 )
compose handoff_pair values 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 3 4 3 4 3 4 3 4 5 5 5 5 6 6 6 6 7 7 9 7 8 9 8 8 9 7 7 7 9 10
let npairs = 10
foreach name setup_rise setup_fall hold_rise hold_fall
  let pair_$name = vector(npairs)*0 + 1
  let count_$name = vector(npairs)*0
end
let nhandoffs = length(handoff_pair)
let handoff_crossings = 0
let h = 0
while h lt nhandoffs
  let position = h + 1
  set data = $handoff_data[$&position]
  set clock = $handoff_clock[$&position]
  set edge = $handoff_edge[$&position]
  let g = handoff_pair[h] - 1
  let previous = 1e30
  let final = 1e30
  meas tran previous when v($clock)=half $edge=1 from=1300p
  meas tran final when v($clock)=half $edge=last from=1300p
  if previous ge 1e30 or final ge 1e30
    echo "Error: $clock has no $edge edge after 1300 ps"
    quit
  end
  let n = 1
  while previous lt final
    let n = n + 1
    let next = 1e30
    meas tran next when v($clock)=half $edge=$&n from=1300p
    if next ge 1e30
      echo "Error: $clock has no $edge edge $&n after 1300 ps"
      quit
    end
    let low = 1e30
    let high = 1e30
    meas tran low min v($data) from=$&previous to=$&next
    meas tran high max v($data) from=$&previous to=$&next
    if low ge 1e30 or high ge 1e30
      echo "Error: $data has no level between $clock edges"
      quit
    end
    if low lt half and high gt half
      let first = 1e30
      let last = 1e30
      let held = 1e30
      let taken = 1e30
      meas tran first when v($data)=half cross=1 from=$&previous to=$&next
      meas tran last when v($data)=half cross=last from=$&previous to=$&next
      meas tran held find v($data) at=$&previous
      meas tran taken find v($data) at=$&next
      if first ge 1e30 or last ge 1e30 or held ge 1e30 or taken ge 1e30
        echo "Error: $data crossing between $clock edges found nothing"
        quit
      end
      let handoff_crossings = handoff_crossings + 1
      let candidate = next - last
      if taken gt half
        if candidate lt pair_setup_rise[g]
          let pair_setup_rise[g] = candidate
        end
        let count_setup_rise[g] = count_setup_rise[g] + 1
      else
        if candidate lt pair_setup_fall[g]
          let pair_setup_fall[g] = candidate
        end
        let count_setup_fall[g] = count_setup_fall[g] + 1
      end
      let candidate = first - previous
      if held gt half
        if candidate lt pair_hold_rise[g]
          let pair_hold_rise[g] = candidate
        end
        let count_hold_rise[g] = count_hold_rise[g] + 1
      else
        if candidate lt pair_hold_fall[g]
          let pair_hold_fall[g] = candidate
        end
        let count_hold_fall[g] = count_hold_fall[g] + 1
      end
    end
    let previous = next
  end
  let h = h + 1
end
foreach name setup_rise setup_fall hold_rise hold_fall
  if vecmin(count_$name) eq 0
    echo "Error: a capture pair has no $name crossing"
    quit
  end
end

* 4:1 windows from the select buffers in the bench
* Lane k is passed from the handover of s(k-1) to s(k) until that of s(k) to s(k+1). The selects
* repeat every 160 ps, so one handover of each pair gives the window of every bit: bit i (d[i mod 16]
* of word i/16) is passed from 2410 + 40 i + tb ps, with the select delay tb measured for each pair.
let ds0 = v(s0) - v(s1)
let ds1 = v(s1) - v(s2)
let ds2 = v(s2) - v(s3)
let ds3 = v(s3) - v(s0)
let select_delay = vector(4)
foreach k 0 1 2 3
  let handover = 1e30
  let nominal = 2290e-12 + 40e-12*$k
  let from = nominal - 20e-12
  meas tran handover when ds$k=0 fall=1 from=$&from
  if handover ge 1e30
    echo "Error: handover from s$k found nothing"
    quit
  end
  let select_delay[$k] = handover - nominal
end
let select_delay_min_ps = vecmin(select_delay)*1e12
let select_delay_max_ps = vecmax(select_delay)*1e12

* lane bits at the window centres, and the level across each window with 15 ps either side
let errors = 0
let level = 1
let before = 1
let after = 1
let skew = 0
foreach k 0 1 2 3
  let lane_before = 1
  let lane_after = 1
  let m = 0
  while m lt nbits/4
    let i = 4*m + $k
    let previous_lane = $k - 1
    if previous_lane lt 0
      let previous_lane = 3
    end
    let window_start = 2410e-12 + 40e-12*i + select_delay[previous_lane]
    let window_end = 2450e-12 + 40e-12*i + select_delay[$k]
    let centre = (window_start + window_end)/2
    let sample = 1e30
    let low = 1e30
    meas tran sample find dl$k at=$&centre
    let seen = sample gt 0
    if seen ne bits[i]
      let errors = errors + 1
    end
    if abs(sample) lt 0.5*supply
      let errors = errors + 1
    end
    let from = window_start - 15e-12
    let to = window_end + 15e-12
    if bits[i] gt 0
      meas tran low min dl$k from=$&from to=$&to
    else
      let inverse = -dl$k
      meas tran low min inverse from=$&from to=$&to
    end
    foreach name sample low
      if $name ge 1e30
        echo "Error: $name found nothing for lane $k bit $&i"
        quit
      end
    end
    let compared = compared + 1
    let candidate = low
    if candidate lt level
      let level = candidate
    end
    if m gt 0
      if bits[i] ne bits[i-4]
        let search = centre - 160e-12
        let edge = 1e30
        let edge_true = 1e30
        let edge_comp = 1e30
        let lane_low = 1e30
        let lane_high = 1e30
        meas tran lane_low min dl$k from=$&search to=$&centre
        meas tran lane_high max dl$k from=$&search to=$&centre
        if lane_low ge 1e30 or lane_high ge 1e30
          echo "Error: lane $k has no level before bit $&i"
          quit
        end
        if lane_low lt 0 and lane_high gt 0
          meas tran edge when dl$k=0 from=$&search to=$&centre
          let near_from = edge - 40e-12
          let near_to = edge + 40e-12
          meas tran edge_true when v(l$k)=half from=$&near_from to=$&near_to
          meas tran edge_comp when v(l{$k}b)=half from=$&near_from to=$&near_to
          foreach name edge edge_true edge_comp
            if $name ge 1e30
              echo "Error: $name found no crossing before lane $k bit $&i"
              quit
            end
          end
          let candidate = window_start - edge
          if candidate lt lane_before
            let lane_before = candidate
          end
          let candidate = edge - window_end + 160e-12
          if candidate lt lane_after
            let lane_after = candidate
          end
          let candidate = abs(edge_true - edge_comp)
          if candidate gt skew
            let skew = candidate
          end
        else
          * a lost bit is counted above, and its window has no transition to time
          let lane_before = 0
          let lane_after = 0
        end
      end
    end
    let m = m + 1
  end
  let lane_before_ps = lane_before*1e12
  let lane_after_ps = lane_after*1e12
  echo tree_l{$k}_before_window_ps = $&lane_before_ps
  echo tree_l{$k}_after_window_ps = $&lane_after_ps
  let candidate = lane_before
  if candidate lt before
    let before = candidate
  end
  let candidate = lane_after
  if candidate lt after
    let after = candidate
  end
end

* bias and supply settled: vbn and the CML current over the first and the last checked word
foreach name vbn_first vbn_last cml_first cml_last
  let $name = 1e30
end
meas tran vbn_first avg v(vbn) from=2250p to=2890p
meas tran vbn_last avg v(vbn) from=4810p to=5450p
meas tran cml_first avg i(vcml) from=2250p to=2890p
meas tran cml_last avg i(vcml) from=4810p to=5450p
foreach name vbn_first vbn_last cml_first cml_last
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
* The mux's current follows the lane data a little, so the bias line is the test.
let vbn_drift_pct = 100*abs(vbn_last - vbn_first)/vbn_first
let cml_drift_pct = 100*abs(cml_last - cml_first)/abs(cml_first)
if vbn_drift_pct gt 1
  echo "Error: the bias line is still moving over the checked words"
  quit
end
let vbn_mv = vbn_last*1e3

* power over four words
let tree_current = 1e30
let div_current = 1e30
meas tran tree_current avg i(vtree) from=2160p to=4720p
meas tran div_current avg i(vdiv) from=2160p to=4720p
foreach name tree_current div_current
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
let tree_power_mw = -tree_current*supply*1e3
let div_power_mw = -div_current*supply*1e3

* what went wrong, where bits were lost
if errors gt 0
  if slips gt 0
    echo "tree: lost bits with a divider release that slipped"
  else
    echo "tree: lost bits with every release in place, so a hand-off lost its setup or hold"
  end
end

let before_ps = before*1e12
let after_ps = after*1e12
let skew_ps = skew*1e12
echo tree_bits_checked = $&compared
echo tree_bit_errors = $&errors
echo tree_release_slips = $&slips
echo tree_window_level_min_v = $&level
echo tree_before_window_ps = $&before_ps
echo tree_after_window_ps = $&after_ps
echo tree_q_qb_skew_ps = $&skew_ps
echo tree_select_delay_min_ps = $&select_delay_min_ps
echo tree_select_delay_max_ps = $&select_delay_max_ps
echo tree_handoff_crossings = $&handoff_crossings
let p = 0
while p lt npairs
  let position = p + 1
  set pair = $pair_names[$&position]
  foreach name setup_rise setup_fall hold_rise hold_fall
    let separations = pair_$name
    let value = separations[p]*1e12
    echo tree_{$pair}_{$name}_raw_ps = $&value
  end
  let p = p + 1
end
echo tree_release1_setup_ps = $&release1_setup_ps
echo tree_release1_hold_ps = $&release1_hold_ps
echo tree_release2_setup_ps = $&release2_setup_ps
echo tree_release2_hold_ps = $&release2_hold_ps
echo tree_release3_setup_ps = $&release3_setup_ps
echo tree_release3_hold_ps = $&release3_hold_ps
echo tree_div1_delay_ps = $&div1_delay_ps
echo tree_div2_delay_ps = $&div2_delay_ps
echo tree_div3_delay_ps = $&div3_delay_ps
echo tree_clkword_after_rstb_ps = $&clkword_after_rstb_ps
echo tree_vbn_mv = $&vbn_mv
echo tree_vbn_drift_pct = $&vbn_drift_pct
echo tree_cml_drift_pct = $&cml_drift_pct
echo tree_power_mw = $&tree_power_mw
echo tree_div_power_mw = $&div_power_mw
.endc

.end
