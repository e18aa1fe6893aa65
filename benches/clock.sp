* clock: four select buffers driving the 4:1 mux select gates

* threshold offsets, set for each case below
.param dv_ck0_ina=0 dv_ck0_inb=0 dv_ck0_ref=0 dv_ck1_ina=0 dv_ck1_inb=0 dv_ck1_ref=0
.param dv_ck2_ina=0 dv_ck2_inb=0 dv_ck2_ref=0 dv_ck3_ina=0 dv_ck3_inb=0 dv_ck3_ref=0
.param dv_s0=0 dv_s1=0 dv_s2=0 dv_s3=0
.param dv_l0=0 dv_l0b=0 dv_l1=0 dv_l1b=0 dv_l2=0 dv_l2b=0 dv_l3=0 dv_l3b=0

.include ../cells/parasitics.inc
.include ../cells/bias.sp
.include ../cells/ckbuf_cml.sp
.include ../cells/ckbuf_cmos.sp
.include ../cells/outflop.sp
.include ../cells/mux4_cml.sp
.include ../cells/predrv_cml.sp
.include ../cells/driver_cml.sp

* supplies
Vdd vdd 0 {vdd}
Vddck vddck 0 {vdd}
Vddmux vddmux 0 {vdd}
Vddpre vddpre 0 {vdd}
* The flops' and phase buffers' supply ramps up after the operating point, because the
* dynamic flops' floating slave nodes keep it from converging at ss_cold.
Vddd vddd 0 PWL(0 0 100p {vdd})
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias
Cw_vbn vbn 0 {0.15f*wire}

* quadrature phases
Vck0 ck0s 0 PULSE(0 {vdd} 0 20p 20p 60p 160p)
Vck90 ck90s 0 PULSE(0 {vdd} 40p 20p 20p 60p 160p)
Vck180 ck180s 0 PULSE(0 {vdd} 80p 20p 20p 60p 160p)
Vck270 ck270s 0 PULSE(0 {vdd} 120p 20p 20p 60p 160p)
Rck0 ck0s ck0 {100*rscale}
Rck90 ck90s ck90 {100*rscale}
Rck180 ck180s ck180 {100*rscale}
Rck270 ck270s ck270 {100*rscale}
Cw_ck0 ck0 0 {1f*wire}
Cw_ck90 ck90 0 {1f*wire}
Cw_ck180 ck180 0 {1f*wire}
Cw_ck270 ck270 0 {1f*wire}

* select buffers, sel_k high while ck_k high and ck_k+90 low
Xck0 ck180 ck90 sel0 selb0 vbn vddck 0 ckbuf_cml dv_ina={dv_ck0_ina} dv_inb={dv_ck0_inb} dv_ref={dv_ck0_ref}
Xck1 ck270 ck180 sel1 selb1 vbn vddck 0 ckbuf_cml dv_ina={dv_ck1_ina} dv_inb={dv_ck1_inb} dv_ref={dv_ck1_ref}
Xck2 ck0 ck270 sel2 selb2 vbn vddck 0 ckbuf_cml dv_ina={dv_ck2_ina} dv_inb={dv_ck2_inb} dv_ref={dv_ck2_ref}
Xck3 ck90 ck0 sel3 selb3 vbn vddck 0 ckbuf_cml dv_ina={dv_ck3_ina} dv_inb={dv_ck3_inb} dv_ref={dv_ck3_ref}
Cw_sel0 sel0 0 {1f*wire}
Cw_sel1 sel1 0 {1f*wire}
Cw_sel2 sel2 0 {1f*wire}
Cw_sel3 sel3 0 {1f*wire}

* the tree's local phase buffers
* Each output carries only its lane's output flop. With every flop and the first divider that
* the tree hangs on them, the phase nets moved by under 0.001 ps at tt and the run took 2.7
* times as long, because the input stage sees only the output stage's gates.
Xbuf0 ck0 lck0 vddd 0 ckbuf_cmos
Xbuf90 ck90 lck90 vddd 0 ckbuf_cmos
Xbuf180 ck180 lck180 vddd 0 ckbuf_cmos
Xbuf270 ck270 lck270 vddd 0 ckbuf_cmos
Cw_lck0 lck0 0 {1f*wire}
Cw_lck90 lck90 0 {1f*wire}
Cw_lck180 lck180 0 {1f*wire}
Cw_lck270 lck270 0 {1f*wire}

* lanes held at 1 0 1 0 by the tree's output flops, each on its own phase
Xout0 vddd lck90 l0 l0b vddd 0 outflop
Xout1 0 lck180 l1 l1b vddd 0 outflop
Xout2 vddd lck270 l2 l2b vddd 0 outflop
Xout3 0 lck0 l3 l3b vddd 0 outflop
Cw_l0 l0 0 {0.15f*wire}
Cw_l0b l0b 0 {0.15f*wire}
Cw_l1 l1 0 {0.15f*wire}
Cw_l1b l1b 0 {0.15f*wire}
Cw_l2 l2 0 {0.15f*wire}
Cw_l2b l2b 0 {0.15f*wire}
Cw_l3 l3 0 {0.15f*wire}
Cw_l3b l3b 0 {0.15f*wire}

* 4:1 into the pre-driver, bal low
Xmux l0 l0b l1 l1b l2 l2b l3 l3b sel0 sel1 sel2 sel3 outp outn vbn vddmux 0 mux4_cml
+ dv_s0={dv_s0} dv_s1={dv_s1} dv_s2={dv_s2} dv_s3={dv_s3}
+ dv_l0={dv_l0} dv_l0b={dv_l0b} dv_l1={dv_l1} dv_l1b={dv_l1b}
+ dv_l2={dv_l2} dv_l2b={dv_l2b} dv_l3={dv_l3} dv_l3b={dv_l3b}
Cw_outp outp 0 {0.15f*wire}
Cw_outn outn 0 {0.15f*wire}
* The pre-driver takes its tail current from the driver's reference, so the driver stands behind
* it and loads its outputs with its switches. The rest of the lane's output stage (boost at code 7,
* trim DAC, pads, offset sense, 50 ohm lines) moved the handovers by 0.02 ps at tt, all four alike,
* and took three times as long.
Xpre outp outn 0 prep pren pref vddpre 0 predrv_cml
Xdrv prep pren 0 padp padn pref vbn vddpre 0 driver_cml

.options reltol=1e-3

.control
set noaskquit

* offset cases
* Offsets are delvtrand in volts, and a positive value lowers the threshold.
* case0 has none. case1 is the worst sign for handover 1 late and handover 2
* early (40 mV across every pair that sets them). case2 to case9 are uniform
* draws in +-20 mV from Python random.Random(seed), seeds 1 to 8, in the order
* of the names in the foreach below. Negative values stay in parentheses,
* because compose reads "0 -0.02" as one difference.
compose case0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose case1 values 0 0 0 0 (-0.02) 0.02 0.02 0.02 (-0.02) (-0.02) 0 0.02 0 0.02 (-0.02) 0.02 0 0 0 0 0 0 0 0
compose case2 values (-0.0146) 0.0139 0.0106 (-0.0098) (-0.0002) (-0.002) 0.0061 0.0115 (-0.0162) (-0.0189) 0.0134 (-0.0027) 0.0105 (-0.0199) (-0.0022) 0.0089 (-0.0108) 0.0178 0.0161 (-0.0188) (-0.019) 0.0017 0.0176 (-0.0048)
compose case3 values 0.0182 0.0179 (-0.0177) (-0.0166) 0.0134 0.0094 0.0068 (-0.0077) 0.0042 0.0043 0.0032 (-0.0137) (-0.0028) (-0.0043) 0.0089 0.0198 0.018 0.0018 (-0.0022) (-0.0093) (-0.0186) (-0.0189) (-0.0014) (-0.0073)
compose case4 values (-0.0105) 0.0018 (-0.0052) 0.0042 0.005 (-0.0174) (-0.0195) 0.0135 (-0.0096) (-0.0106) 0.0198 (-0.0012) 0.0135 (-0.0009) 0.0056 (-0.014) 0.0054 0.0147 0.0009 0.0097 0.0069 (-0.0174) 0.0103 0.0036
compose case5 values (-0.0106) (-0.0159) (-0.0042) (-0.0138) (-0.0173) (-0.0039) 0.0167 0.012 0.0106 (-0.0111) 0.0015 (-0.0089) (-0.0131) (-0.0158) (-0.0114) 0.0171 0.0132 0.0123 0.012 (-0.0123) (-0.0076) 0.0051 0.0093 0.0142
compose case6 values 0.0049 0.0097 0.0118 0.0177 0.0096 0.0169 (-0.0188) (-0.0014) 0.0177 0.006 0.016 (-0.0155) (-0.0012) (-0.0101) 0.0018 0.003 (-0.0195) (-0.0113) (-0.0088) 0.0167 0.0106 (-0.0136) 0.0119 (-0.0144)
compose case7 values 0.0117 0.0129 (-0.0006) (-0.0095) (-0.02) 0.0065 (-0.0012) 0.0104 (-0.0051) 0.0108 (-0.0091) 0.0121 0.0092 (-0.0034) 0.0015 0.0073 (-0.0123) 0.0021 0.0122 (-0.0094) 0.0121 0.0074 0.0138 (-0.0066)
compose case8 values (-0.007) (-0.014) 0.006 (-0.0171) 0.0014 (-0.0054) (-0.0177) 0.0003 (-0.0185) (-0.0027) (-0.0172) (-0.0164) (-0.003) 0.0131 (-0.015) (-0.0111) 0.0051 0.0179 0.0031 (-0.0041) 0.0191 (-0.0181) 0.0143 (-0.0084)
compose case9 values (-0.0109) 0.0185 (-0.0149) 0.0082 (-0.0166) (-0.0101) 0.02 (-0.0116) 0.0057 (-0.0016) (-0.0019) (-0.0002) (-0.0123) 0.0132 (-0.0164) (-0.0106) (-0.0192) (-0.0093) (-0.0037) 0.0161 (-0.0048) (-0.0155) (-0.0097) 0.0197

set measures = ( hi0 lo0 hi1 lo1 hi2 lo2 hi3 lo3 x0 x1 x2 x3 y0 y1 y2 y3 f0 f1 f2 f3 r0 r1 r2 r3 p0 p1 p2 p3 ick imux ipre ickprev imuxprev ipreprev iphase iphaseprev vbnlast vbnprev outhi outlo tailmin )
let seed_worst = 0
let seed_mux_worst = 0
let mismatch_mux_worst = 0
let settle_worst = 0
let case = 0
while case < 10

  * offsets of this case
  set row = case{$&case}
  let offsets = $row
  if length(offsets) <> 24
    echo "error: case $&case holds the wrong number of offsets"
    quit
  end
  let i = 0
  foreach name ck0_ina ck0_inb ck0_ref ck1_ina ck1_inb ck1_ref ck2_ina ck2_inb ck2_ref ck3_ina ck3_inb ck3_ref s0 s1 s2 s3 l0 l0b l1 l1b l2 l2b l3 l3b
    let value = offsets[i]
    alterparam dv_$name = $&value
    let i = i + 1
  end
  if case = 0
    set tag = ""
  end
  if case = 1
    set tag = worst_
  end
  if case > 1
    let seed = case - 1
    set tag = seed{$&seed}_
  end
  reset
  * A 1 ps step moved every figure by 0.025 ps or less against 0.5 ps at tt, ss, ss_cold and ff,
  * at two thirds of the CPU.
  tran 1p 2100p

  * A failed meas leaves its vector as it was, so every one is set to 1e30 first
  * and the run stops with an error where one still holds it.
  foreach name $measures
    let $name = 1e30
  end

  * select levels over the last full period
  let d0 = v(sel0) - v(sel1)
  let d1 = v(sel1) - v(sel2)
  let d2 = v(sel2) - v(sel3)
  let d3 = v(sel3) - v(sel0)
  let dout = v(outp) - v(outn)
  meas tran hi0 max v(sel0) from=1760p to=1920p
  meas tran lo0 min v(sel0) from=1760p to=1920p
  meas tran hi1 max v(sel1) from=1760p to=1920p
  meas tran lo1 min v(sel1) from=1760p to=1920p
  meas tran hi2 max v(sel2) from=1760p to=1920p
  meas tran lo2 min v(sel2) from=1760p to=1920p
  meas tran hi3 max v(sel3) from=1760p to=1920p
  meas tran lo3 min v(sel3) from=1760p to=1920p
  let mid0 = (hi0 + lo0)/2
  let mid1 = (hi1 + lo1)/2
  let mid2 = (hi2 + lo2)/2
  let mid3 = (hi3 + lo3)/2

  * handover crossings of adjacent selects
  meas tran x0 when d0=0 fall=1 td=1790p
  meas tran x1 when d1=0 fall=1 td=1830p
  meas tran x2 when d2=0 fall=1 td=1870p
  meas tran x3 when d3=0 fall=1 td=1910p

  * the same handovers at the mux output, lanes at 1 0 1 0
  meas tran y0 when dout=0 fall=1 td=1790p
  meas tran y1 when dout=0 rise=1 td=1830p
  meas tran y2 when dout=0 fall=1 td=1870p
  meas tran y3 when dout=0 rise=1 td=1910p

  * half-swing edges for the overlap
  meas tran f0 when v(sel0)=mid0 fall=1 td=1790p
  meas tran f1 when v(sel1)=mid1 fall=1 td=1830p
  meas tran f2 when v(sel2)=mid2 fall=1 td=1870p
  meas tran f3 when v(sel3)=mid3 fall=1 td=1910p
  meas tran r1 when v(sel1)=mid1 rise=1 td=1790p
  meas tran r2 when v(sel2)=mid2 rise=1 td=1830p
  meas tran r3 when v(sel3)=mid3 rise=1 td=1870p
  meas tran r0 when v(sel0)=mid0 rise=1 td=1910p

  * supply currents and output levels
  meas tran ick avg i(Vddck) from=1760p to=1920p
  meas tran imux avg i(Vddmux) from=1760p to=1920p
  meas tran outhi max dout from=1760p to=1920p
  meas tran outlo min dout from=1760p to=1920p
  meas tran tailmin min v(xmux.tail) from=1760p to=1920p

  * phase nets half way up, for the load each phase carries
  let ckmid = mean(v(vdd))/2
  meas tran p0 when v(ck0)=ckmid rise=1 td=1760p
  meas tran p1 when v(ck90)=ckmid rise=1 td=1760p
  meas tran p2 when v(ck180)=ckmid rise=1 td=1760p
  meas tran p3 when v(ck270)=ckmid rise=1 td=1760p

  * bias and supplies over the last two periods, to show them settled
  meas tran ipre avg i(Vddpre) from=1760p to=1920p
  meas tran ickprev avg i(Vddck) from=1600p to=1760p
  meas tran imuxprev avg i(Vddmux) from=1600p to=1760p
  meas tran ipreprev avg i(Vddpre) from=1600p to=1760p
  meas tran vbnlast avg v(vbn) from=1760p to=1920p
  meas tran iphase avg i(Vddd) from=1760p to=1920p
  meas tran iphaseprev avg i(Vddd) from=1600p to=1760p
  meas tran vbnprev avg v(vbn) from=1600p to=1760p
  foreach name $measures
    if $name ge 1e30
      echo "Error: $name found nothing in case $&case"
      quit
    end
  end

  * handovers in ps within the period, spacing error against 40 ps
  * Spacing errors are rounded to 0.001 ps. The matched case is symmetric, and
  * unrounded it prints rounding noise near 1e-13 ps.
  let h0 = (x0 - 1760p)*1e12
  let h1 = (x1 - 1760p)*1e12
  let h2 = (x2 - 1760p)*1e12
  let h3 = (x3 - 1760p)*1e12 - 160
  let g0 = (y0 - 1760p)*1e12
  let g1 = (y1 - 1760p)*1e12
  let g2 = (y2 - 1760p)*1e12
  let g3 = (y3 - 1760p)*1e12 - 160
  let e0 = abs(h1 - h0 - 40)
  let e1 = abs(h2 - h1 - 40)
  let e2 = abs(h3 + 160 - h2 - 40)
  let e3 = abs(h0 - h3 - 40)
  let spacing_error = floor(1000*max(max(e0, e1), max(e2, e3)) + 0.5)/1000
  let m0 = abs(g1 - g0 - 40)
  let m1 = abs(g2 - g1 - 40)
  let m2 = abs(g3 + 160 - g2 - 40)
  let m3 = abs(g0 - g3 - 40)
  let mux_spacing_error = floor(1000*max(max(m0, m1), max(m2, m3)) + 0.5)/1000
  let o0 = (f0 - r1)*1e12
  let o1 = (f1 - r2)*1e12
  let o2 = (f2 - r3)*1e12
  let o3 = (f3 - r0)*1e12
  let overlap_max = max(max(o0, o1), max(o2, o3))
  let overlap_min = min(min(o0, o1), min(o2, o3))
  let swing_min = min(min(hi0 - lo0, hi1 - lo1), min(hi2 - lo2, hi3 - lo3))
  let ckbuf_ma = -ick*1e3/4
  let mux_ma = -imux*1e3
  let pre_ma = -ipre*1e3

  * phase delay behind its source's own half-way point
  let phase0 = (p0 - 1770p)*1e12
  let phase1 = (p1 - 1810p)*1e12
  let phase2 = (p2 - 1850p)*1e12
  let phase3 = (p3 - 1890p)*1e12
  let phase_spread = max(max(phase0, phase1), max(phase2, phase3)) - min(min(phase0, phase1), min(phase2, phase3))
  let phase_skew = floor(1000*phase_spread + 0.5)/1000

  * settling: bias and the summed supply current, last period against the one before
  let vbn_move = abs(vbnlast - vbnprev)/vbnlast*100
  let supply_last = ick + imux + ipre
  let supply_prev = ickprev + imuxprev + ipreprev
  let supply_move = abs(supply_last - supply_prev)/abs(supply_last)*100
  let phase_supply_move = abs(iphase - iphaseprev)/abs(iphase)*100
  let supply_move = max(supply_move, phase_supply_move)
  let settle_worst = max(settle_worst, max(vbn_move, supply_move))
  if max(vbn_move, supply_move) > 1
    echo "Error: bias or supply still moving by more than 1% a period in case $&case"
    quit
  end
  let out_swing = (outhi - outlo)/2
  if case > 0
    let mismatch_mux_worst = max(mismatch_mux_worst, mux_spacing_error)
  end
  if case > 1
    let seed_worst = max(seed_worst, spacing_error)
    let seed_mux_worst = max(seed_mux_worst, mux_spacing_error)
  end

  * report
  echo "{$tag}handover0_ps = $&h0"
  echo "{$tag}handover1_ps = $&h1"
  echo "{$tag}handover2_ps = $&h2"
  echo "{$tag}handover3_ps = $&h3"
  echo "{$tag}handover_spacing_error_ps = $&spacing_error"
  echo "{$tag}overlap_max_ps = $&overlap_max"
  echo "{$tag}overlap_min_ps = $&overlap_min"
  echo "{$tag}mux_handover0_ps = $&g0"
  echo "{$tag}mux_handover1_ps = $&g1"
  echo "{$tag}mux_handover2_ps = $&g2"
  echo "{$tag}mux_handover3_ps = $&g3"
  echo "{$tag}mux_handover_spacing_error_ps = $&mux_spacing_error"
  if case = 0
    echo "phase0_delay_ps = $&phase0"
    echo "phase90_delay_ps = $&phase1"
    echo "phase180_delay_ps = $&phase2"
    echo "phase270_delay_ps = $&phase3"
    echo "phase_skew_ps = $&phase_skew"
    echo "vbn_v = $&vbnlast"
    echo "vbn_move_pct = $&vbn_move"
    echo "supply_move_pct = $&supply_move"
    echo "predrv_current_ma = $&pre_ma"
    echo "select_swing_min_v = $&swing_min"
    echo "mux_out_swing_v = $&out_swing"
    echo "ckbuf_current_ma = $&ckbuf_ma"
    echo "mux_current_ma = $&mux_ma"
    echo "mux_tail_min_v = $&tailmin"
  end
  let case = case + 1
end
echo "seed_handover_spacing_error_max_ps = $&seed_worst"
echo "seed_mux_handover_spacing_error_max_ps = $&seed_mux_worst"
echo "mismatch_mux_handover_spacing_error_max_ps = $&mismatch_mux_worst"
echo "settle_move_max_pct = $&settle_worst"
.endc
.end
