tree16to4 and the div2 chain with PRBS7 words, lanes checked against the 4:1 windows
* signoff supplies the models, temperature and corner parameters.

.include cells/parasitics.inc
.include cells/div2.sp
.include cells/ser2.sp
.include cells/retime.sp
.include lane/tree16to4.sp

* supplies, split to book power
* The supplies ramp up under uic because the operating point of the latch loops does not
* converge at ss_cold and ff. rstb holds the dividers until the ramp is long over.
Vtree vddt 0 PWL(0 0 50p {vdd})
Vdiv vddd 0 PWL(0 0 50p {vdd})
Vsrc vdds 0 PWL(0 0 50p {vdd})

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

* divider chain, the first stage on ck0
Xdiv1 ck0 rstb clk3g125 clk3g125b reset1 vddd 0 div2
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
* clock pins of the logic's flops
Clogic clk1g56 0 {3f*cscale}
Cword clkword 0 {3f*cscale}

* data words, launched about 30 ps after each clk1g56 rise at tt
* Each PWL drives an inverter, so the source carries the complement of the bit.
Vd0 dn0 0 PWL(0 {vdd})
Vd1 dn1 0 PWL(0 {vdd} 2990p {vdd} 3010p 0 3630p 0 3650p {vdd})
Vd2 dn2 0 PWL(0 {vdd} 1710p {vdd} 1730p 0)
Vd3 dn3 0 PWL(0 {vdd} 2990p {vdd} 3010p 0 3630p 0 3650p {vdd})
Vd4 dn4 0 PWL(0 {vdd} 1710p {vdd} 1730p 0 3630p 0 3650p {vdd})
Vd5 dn5 0 PWL(0 {vdd} 2350p {vdd} 2370p 0)
Vd6 dn6 0 PWL(0 {vdd} 1070p {vdd} 1090p 0 1710p 0 1730p {vdd})
Vd7 dn7 0 PWL(0 {vdd} 2990p {vdd} 3010p 0 3630p 0 3650p {vdd})
Vd8 dn8 0 PWL(0 {vdd} 1710p {vdd} 1730p 0 2990p 0 3010p {vdd} 3630p {vdd} 3650p 0)
Vd9 dn9 0 PWL(0 {vdd} 1710p {vdd} 1730p 0 2990p 0 3010p {vdd} 3630p {vdd} 3650p 0)
Vd10 dn10 0 PWL(0 {vdd} 1710p {vdd} 1730p 0 2990p 0 3010p {vdd})
Vd11 dn11 0 PWL(0 {vdd} 1710p {vdd} 1730p 0 2350p 0 2370p {vdd} 3630p {vdd} 3650p 0)
Vd12 dn12 0 PWL(0 {vdd} 1070p {vdd} 1090p 0 1710p 0 1730p {vdd} 2350p {vdd} 2370p 0)
Vd13 dn13 0 PWL(0 {vdd} 1070p {vdd} 1090p 0 1710p 0 1730p {vdd} 2990p {vdd} 3010p 0 3630p 0 3650p {vdd})
Vd14 dn14 0 PWL(0 {vdd} 1710p {vdd} 1730p 0)
Vd15 dn15 0 PWL(0 {vdd})
Nd0p d0 dn0 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd0n d0 dn0 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d0 d0 0 {0.15f*wire}
Nd1p d1 dn1 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd1n d1 dn1 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d1 d1 0 {0.15f*wire}
Nd2p d2 dn2 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd2n d2 dn2 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d2 d2 0 {0.15f*wire}
Nd3p d3 dn3 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd3n d3 dn3 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d3 d3 0 {0.15f*wire}
Nd4p d4 dn4 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd4n d4 dn4 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d4 d4 0 {0.15f*wire}
Nd5p d5 dn5 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd5n d5 dn5 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d5 d5 0 {0.15f*wire}
Nd6p d6 dn6 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd6n d6 dn6 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d6 d6 0 {0.15f*wire}
Nd7p d7 dn7 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd7n d7 dn7 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d7 d7 0 {0.15f*wire}
Nd8p d8 dn8 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd8n d8 dn8 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d8 d8 0 {0.15f*wire}
Nd9p d9 dn9 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd9n d9 dn9 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d9 d9 0 {0.15f*wire}
Nd10p d10 dn10 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd10n d10 dn10 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d10 d10 0 {0.15f*wire}
Nd11p d11 dn11 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd11n d11 dn11 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d11 d11 0 {0.15f*wire}
Nd12p d12 dn12 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd12n d12 dn12 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d12 d12 0 {0.15f*wire}
Nd13p d13 dn13 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd13n d13 dn13 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d13 d13 0 {0.15f*wire}
Nd14p d14 dn14 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd14n d14 dn14 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d14 d14 0 {0.15f*wire}
Nd15p d15 dn15 vdds vdds pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nd15n d15 dn15 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Cw_d15 d15 0 {0.15f*wire}

* contacts and local interconnect of the data drivers
Cc_d0 d0 0 {4*contact_ground*wire}
Ccd_d0 d0 dn0 {4*contact_gate*wire}
Cc_d1 d1 0 {4*contact_ground*wire}
Ccd_d1 d1 dn1 {4*contact_gate*wire}
Cc_d2 d2 0 {4*contact_ground*wire}
Ccd_d2 d2 dn2 {4*contact_gate*wire}
Cc_d3 d3 0 {4*contact_ground*wire}
Ccd_d3 d3 dn3 {4*contact_gate*wire}
Cc_d4 d4 0 {4*contact_ground*wire}
Ccd_d4 d4 dn4 {4*contact_gate*wire}
Cc_d5 d5 0 {4*contact_ground*wire}
Ccd_d5 d5 dn5 {4*contact_gate*wire}
Cc_d6 d6 0 {4*contact_ground*wire}
Ccd_d6 d6 dn6 {4*contact_gate*wire}
Cc_d7 d7 0 {4*contact_ground*wire}
Ccd_d7 d7 dn7 {4*contact_gate*wire}
Cc_d8 d8 0 {4*contact_ground*wire}
Ccd_d8 d8 dn8 {4*contact_gate*wire}
Cc_d9 d9 0 {4*contact_ground*wire}
Ccd_d9 d9 dn9 {4*contact_gate*wire}
Cc_d10 d10 0 {4*contact_ground*wire}
Ccd_d10 d10 dn10 {4*contact_gate*wire}
Cc_d11 d11 0 {4*contact_ground*wire}
Ccd_d11 d11 dn11 {4*contact_gate*wire}
Cc_d12 d12 0 {4*contact_ground*wire}
Ccd_d12 d12 dn12 {4*contact_gate*wire}
Cc_d13 d13 0 {4*contact_ground*wire}
Ccd_d13 d13 dn13 {4*contact_gate*wire}
Cc_d14 d14 0 {4*contact_ground*wire}
Ccd_d14 d14 dn14 {4*contact_gate*wire}
Cc_d15 d15 0 {4*contact_ground*wire}
Ccd_d15 d15 dn15 {4*contact_gate*wire}

* tree
Xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g56 clk3g125 ck0 ck90 ck180 ck270
+ l0 l0b l1 l1b l2 l2b l3 l3b vddt 0 tree16to4

* mux4_cml data-switch gates and route
Cg_l0 l0 0 {4f*cscale}
Cw_l0 l0 0 {0.5f*wire}
Cg_l0b l0b 0 {4f*cscale}
Cw_l0b l0b 0 {0.5f*wire}
Cg_l1 l1 0 {4f*cscale}
Cw_l1 l1 0 {0.5f*wire}
Cg_l1b l1b 0 {4f*cscale}
Cw_l1b l1b 0 {0.5f*wire}
Cg_l2 l2 0 {4f*cscale}
Cw_l2 l2 0 {0.5f*wire}
Cg_l2b l2b 0 {4f*cscale}
Cw_l2b l2b 0 {0.5f*wire}
Cg_l3 l3 0 {4f*cscale}
Cw_l3 l3 0 {0.5f*wire}
Cg_l3b l3b 0 {4f*cscale}
Cw_l3b l3b 0 {0.5f*wire}

* The stack nodes of the off latches float at ff and stall the solver, so every node gets 1 Tohm.
.options rshunt=1e12
.tran 1p 5050p uic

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
let dl0 = v(l0) - v(l0b)
let dl1 = v(l1) - v(l1b)
let dl2 = v(l2) - v(l2b)
let dl3 = v(l3) - v(l3b)

* divider release
meas tran clk3g125_rise when v(clk3g125)=half rise=1
meas tran clk1g56_rise when v(clk1g56)=half rise=1
meas tran clkword_rise when v(clkword)=half rise=1
foreach name supply clk3g125_rise clk1g56_rise clkword_rise
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
let div1_delay_ps = (clk3g125_rise - 490e-12 - 160e-12)*1e12
let div2_delay_ps = (clk1g56_rise - 970e-12)*1e12 - div1_delay_ps
let clkword_after_rstb_ps = (clkword_rise - 410e-12)*1e12

* lane bits at the window centres, and the level across each window with 15 ps either side
* Bit i of the stream (d[i mod 16] of word i/16) owns the window from 1770 + 40 i + tb ps,
* with the clock buffer delay tb anywhere from 8 to 20 ps. Centres are taken at tb = 14 ps.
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
    let centre = 1804e-12 + 40e-12*i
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
    let from = 1763e-12 + 40e-12*i
    let to = 1845e-12 + 40e-12*i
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
    let candidate = low
    if candidate lt level
      let level = candidate
    end
    if m gt 0
      if bits[i] ne bits[i-4]
        let start = centre - 160e-12
        let edge = 1e30
        let edge_true = 1e30
        let edge_comp = 1e30
        meas tran edge when dl$k=0 from=$&start to=$&centre
        meas tran edge_true when v(l$k)=half from=$&start to=$&centre
        meas tran edge_comp when v(l{$k}b)=half from=$&start to=$&centre
        foreach name edge edge_true edge_comp
          if $name ge 1e30
            echo "Error: $name found no crossing before lane $k bit $&i"
            quit
          end
        end
        let candidate = 1778e-12 + 40e-12*i - edge
        if candidate lt lane_before
          let lane_before = candidate
        end
        let candidate = edge - 1670e-12 - 40e-12*i
        if candidate lt lane_after
          let lane_after = candidate
        end
        let candidate = abs(edge_true - edge_comp)
        if candidate gt skew
          let skew = candidate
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

* retime ranks: ck0 for all lanes, then ck180, ck270, ck180, ck180, then ck0 and ck90 for lanes 2 and 3
compose second_edge values 1690e-12 1730e-12 1690e-12 1690e-12
compose third_edge values 0 0 1770e-12 1810e-12
let r1_setup = 1
let r1_hold = 1
let r2_setup = 1
let r2_hold = 1
foreach k 0 1 2 3
  let m = 1
  while m lt nbits/4
    let i = 4*m + $k
    if bits[i] ne bits[i-4]
      let previous = 1450e-12 + 160e-12*m
      let next = 1610e-12 + 160e-12*m
      let edge = 1e30
      meas tran edge when v(xtree.lane$k)=half from=$&previous to=$&next
      if edge ge 1e30
        echo "Error: rank 1 of lane $k has no crossing before bit $&i"
        quit
      end
      let candidate = next - edge
      if candidate lt r1_setup
        let r1_setup = candidate
      end
      let candidate = edge - previous
      if candidate lt r1_hold
        let r1_hold = candidate
      end
      let previous = second_edge[$k] + 160e-12*(m-1)
      let next = second_edge[$k] + 160e-12*m
      let edge = 1e30
      meas tran edge when v(xtree.align$k)=half from=$&previous to=$&next
      if edge ge 1e30
        echo "Error: rank 2 of lane $k has no crossing before bit $&i"
        quit
      end
      let candidate = next - edge
      if candidate lt r2_setup
        let r2_setup = candidate
      end
      let candidate = edge - previous
      if candidate lt r2_hold
        let r2_hold = candidate
      end
    end
    let m = m + 1
  end
end
foreach k 2 3
  let m = 1
  while m lt nbits/4
    let i = 4*m + $k
    if bits[i] ne bits[i-4]
      let previous = third_edge[$k] + 160e-12*(m-1)
      let next = third_edge[$k] + 160e-12*m
      let edge = 1e30
      meas tran edge when v(xtree.hold$k)=half from=$&previous to=$&next
      if edge ge 1e30
        echo "Error: rank 3 of lane $k has no crossing before bit $&i"
        quit
      end
      let candidate = next - edge
      if candidate lt r2_setup
        let r2_setup = candidate
      end
      let candidate = edge - previous
      if candidate lt r2_hold
        let r2_hold = candidate
      end
    end
    let m = m + 1
  end
end

* 8:4 inputs against the falling edges of clk3g125
let s84_setup = 1
let s84_hold = 1
foreach k 0 1 2 3
  let v = 1
  while v lt 2*5
    let word = floor(v/2)
    let odd = v - 2*word
    let previous_odd = 1 - odd
    let previous_word = floor((v-1)/2)
    let first = 16*word + $k + 8*odd
    let first_before = 16*previous_word + $k + 8*previous_odd
    let sample_fall = 1e30
    let previous_fall = 1e30
    let fall = v + 3
    meas tran sample_fall when v(clk3g125)=half fall=$&fall
    let fall = v + 2
    meas tran previous_fall when v(clk3g125)=half fall=$&fall
    foreach name sample_fall previous_fall
      if $name ge 1e30
        echo "Error: $name of clk3g125 found nothing for lane $k"
        quit
      end
    end
    if bits[first] ne bits[first_before]
      let edge = 1e30
      meas tran edge when v(xtree.first$k)=half from=$&previous_fall to=$&sample_fall
      if edge ge 1e30
        echo "Error: first$k has no crossing before bit $&first"
        quit
      end
      let candidate = sample_fall - edge
      if candidate lt s84_setup
        let s84_setup = candidate
      end
      let candidate = edge - previous_fall
      if candidate lt s84_hold
        let s84_hold = candidate
      end
    end
    if bits[first+4] ne bits[first_before+4]
      let edge = 1e30
      meas tran edge when v(xtree.second$k)=half from=$&previous_fall to=$&sample_fall
      if edge ge 1e30
        echo "Error: second$k has no crossing before bit $&first"
        quit
      end
      let candidate = sample_fall - edge
      if candidate lt s84_setup
        let s84_setup = candidate
      end
      let candidate = edge - previous_fall
      if candidate lt s84_hold
        let s84_hold = candidate
      end
    end
    let v = v + 1
  end
end

* 16:8 inputs against the falling edges of clk1g56
let s168_setup = 1
let s168_hold = 1
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let word = 1
  while word lt 5
    let i = 16*word + $j
    if bits[i] ne bits[i-16]
      let sample_fall = 1e30
      let previous_fall = 1e30
      let edge = 1e30
      let fall = word + 1
      meas tran sample_fall when v(clk1g56)=half fall=$&fall
      let fall = word
      meas tran previous_fall when v(clk1g56)=half fall=$&fall
      meas tran edge when v(d$j)=half from=$&previous_fall to=$&sample_fall
      foreach name sample_fall previous_fall edge
        if $name ge 1e30
          echo "Error: $name found nothing for d$j bit $&i"
          quit
        end
      end
      let candidate = sample_fall - edge
      if candidate lt s168_setup
        let s168_setup = candidate
      end
      let candidate = edge - previous_fall
      if candidate lt s168_hold
        let s168_hold = candidate
      end
    end
    let word = word + 1
  end
end

* power over the last four words
let tree_current = 1e30
let div_current = 1e30
meas tran tree_current avg i(vtree) from=2000p to=4560p
meas tran div_current avg i(vdiv) from=2000p to=4560p
foreach name tree_current div_current
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
let tree_power_mw = -tree_current*supply*1e3
let div_power_mw = -div_current*supply*1e3

let before_ps = before*1e12
let after_ps = after*1e12
let skew_ps = skew*1e12
let r1_setup_ps = r1_setup*1e12
let r1_hold_ps = r1_hold*1e12
let r2_setup_ps = r2_setup*1e12
let r2_hold_ps = r2_hold*1e12
let s84_setup_ps = s84_setup*1e12
let s84_hold_ps = s84_hold*1e12
let s168_setup_ps = s168_setup*1e12
let s168_hold_ps = s168_hold*1e12
echo tree_bits_checked = $&nbits
echo tree_bit_errors = $&errors
echo tree_window_level_min_v = $&level
echo tree_before_window_ps = $&before_ps
echo tree_after_window_ps = $&after_ps
echo tree_q_qb_skew_ps = $&skew_ps
echo tree_rank1_setup_ps = $&r1_setup_ps
echo tree_rank1_hold_ps = $&r1_hold_ps
echo tree_rank2_setup_ps = $&r2_setup_ps
echo tree_rank2_hold_ps = $&r2_hold_ps
echo tree_ser84_setup_ps = $&s84_setup_ps
echo tree_ser84_hold_ps = $&s84_hold_ps
echo tree_ser168_setup_ps = $&s168_setup_ps
echo tree_ser168_hold_ps = $&s168_hold_ps
echo tree_div1_delay_ps = $&div1_delay_ps
echo tree_div2_delay_ps = $&div2_delay_ps
echo tree_clkword_after_rstb_ps = $&clkword_after_rstb_ps
echo tree_power_mw = $&tree_power_mw
echo tree_div_power_mw = $&div_power_mw
.endc

.end
