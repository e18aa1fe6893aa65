* clock: four select buffers driving the 4:1 mux select gates

* threshold offsets, set for each case below
.param dv_ck0_ina=0 dv_ck0_inb=0 dv_ck0_ref=0 dv_ck1_ina=0 dv_ck1_inb=0 dv_ck1_ref=0
.param dv_ck2_ina=0 dv_ck2_inb=0 dv_ck2_ref=0 dv_ck3_ina=0 dv_ck3_inb=0 dv_ck3_ref=0
.param dv_s0=0 dv_s1=0 dv_s2=0 dv_s3=0
.param dv_l0=0 dv_l0b=0 dv_l1=0 dv_l1b=0 dv_l2=0 dv_l2b=0 dv_l3=0 dv_l3b=0

.include ../cells/parasitics.inc
.include ../cells/bias.sp
.include ../cells/ckbuf_cml.sp
.include ../cells/mux4_cml.sp

* supplies
Vdd vdd 0 {vdd}
Vddck vddck 0 {vdd}
Vddmux vddmux 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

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

* lanes held at 1 0 1 0 through CMOS drivers
* 12 fins stand in for the retime output stage
.subckt lanedrive d db l lb vdd vss
Nn1 lb d vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}
Np1 lb d vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}
Nn2 l db vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}
Np2 l db vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}

* contacts and local interconnect
Cc_lb lb vss {24*contact_ground*wire}
Cc_l l vss {24*contact_ground*wire}
Cc_d d vss {24*gate_ground*wire}
Cc_db db vss {24*gate_ground*wire}
Ccd_n1 lb d {12*contact_gate*wire}
Ccd_p1 lb d {12*contact_gate*wire}
Ccd_n2 l db {12*contact_gate*wire}
Ccd_p2 l db {12*contact_gate*wire}
.ends lanedrive
Xlane0 vdd 0 l0 l0b vdd 0 lanedrive
Xlane1 0 vdd l1 l1b vdd 0 lanedrive
Xlane2 vdd 0 l2 l2b vdd 0 lanedrive
Xlane3 0 vdd l3 l3b vdd 0 lanedrive

* mux with its pre-driver load
Xmux l0 l0b l1 l1b l2 l2b l3 l3b sel0 sel1 sel2 sel3 outp outn vbn vddmux 0 mux4_cml
+ dv_s0={dv_s0} dv_s1={dv_s1} dv_s2={dv_s2} dv_s3={dv_s3}
+ dv_l0={dv_l0} dv_l0b={dv_l0b} dv_l1={dv_l1} dv_l1b={dv_l1b}
+ dv_l2={dv_l2} dv_l2b={dv_l2b} dv_l3={dv_l3} dv_l3b={dv_l3b}
Cload_p outp 0 {6f*cscale}
Cload_n outn 0 {6f*cscale}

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

set measures = ( hi0 lo0 hi1 lo1 hi2 lo2 hi3 lo3 x0 x1 x2 x3 y0 y1 y2 y3 f0 f1 f2 f3 r0 r1 r2 r3 ick imux outhi outlo tailmin )
let seed_worst = 0
let seed_mux_worst = 0
let mismatch_mux_worst = 0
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
  tran 0.5p 2100p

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
.endc
.end
