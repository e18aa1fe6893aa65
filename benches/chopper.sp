* chopper: the comparator's input difference in each chopper position, and its settling after a swap
* signoff supplies the models, temperature and corner parameters.

.include ../cells/parasitics.inc
.include ../cells/pad.sp
.include ../cells/chopper.sp
.include ../cells/strongarm.sp

* one pad pair for each position
* The pads sit near their mission common mode, 10 mV apart, behind the 25 ohm that the driver's
* termination and the trace present. Each pair feeds its own chopper into an idle comparator,
* the chopper's load in the lane.
.subckt padpair padp padn vdd vss
Vcm cm vss {vdd-0.15}
Vplus sp cm 5m
Vminus cm sn 5m
Rp sp padp {25*rscale}
Rn sn padn {25*rscale}
Xpadp padp vss pad
Xpadn padn vss pad
Cw_padp padp vss {1f*wire}
Cw_padn padn vss {1f*wire}
.ends padpair

Vdd vdd 0 {vdd}
Vlow low 0 0

* straight
Xpads1 padp1 padn1 vdd 0 padpair
Xchop1 padp1 padn1 low low inp1 inn1 vdd 0 chopper
Xcmp1 inp1 inn1 low low low low low low low out1 vdd 0 strongarm

* crossed
Xpads2 padp2 padn2 vdd 0 padpair
Xchop2 padp2 padn2 vdd low inp2 inn2 vdd 0 chopper
Xcmp2 inp2 inn2 low low low low low low low out2 vdd 0 strongarm

* both inputs on padp
Xpads3 padp3 padn3 vdd 0 padpair
Xchop3 padp3 padn3 low vdd inp3 inn3 vdd 0 chopper
Xcmp3 inp3 inn3 low low low low low low low out3 vdd 0 strongarm

* swap stepped from straight to crossed at 200 ps, as the trim loop does between its searches
Xpads4 padp4 padn4 vdd 0 padpair
Vswap swap4 0 PWL(0 0 200p 0 220p {vdd})
Xchop4 padp4 padn4 swap4 low inp4 inn4 vdd 0 chopper
Xcmp4 inp4 inn4 low low low low low low low out4 vdd 0 strongarm

* The idle comparator's stack nodes float with its clock low and stall the operating point at
* ss_cold, so every node gets 1 Gohm, as in the offset bench.
.options rshunt=1e9 itl1=1000

.control
set noaskquit
op

* A failed let leaves its vector as it was, so each difference is set to 1e30 first.
foreach name pad1 pad2 pad3 in1 in2 in3
  let $name = 1e30
end
let pad1 = v(padp1) - v(padn1)
let pad2 = v(padp2) - v(padn2)
let pad3 = v(padp3) - v(padn3)
let in1 = v(inp1) - v(inn1)
let in2 = v(inp2) - v(inn2)
let in3 = v(inp3) - v(inn3)
foreach name pad1 pad2 pad3 in1 in2 in3
  if abs($name) ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end
foreach name pad1 pad2 pad3
  if abs($name) lt 1e-6
    echo "Error: no pad difference across $name"
    quit
  end
end
let straight = in1/pad1
let crossed = in2/pad2
let shorted = in3/pad3
let pad_difference_mv = pad1*1e3
echo "chopper_pad_difference_schematic_mv = $&pad_difference_mv"
echo "chopper_straight_gain_schematic = $&straight"
echo "chopper_crossed_gain_schematic = $&crossed"
echo "chopper_shorted_gain_schematic = $&shorted"

* settling after the swap, to 1% of the pad difference
tran 1p 2n
let difference = v(inp4) - v(inn4)
let half = v(vdd)[0]/2
let final = 1e30
let before = 1e30
let supply_before = 1e30
let supply_final = 1e30
let edge = 1e30
meas tran final avg difference from=1.8n to=2.0n
meas tran before avg difference from=1.6n to=1.8n
meas tran supply_before avg i(vdd) from=1.6n to=1.8n
meas tran supply_final avg i(vdd) from=1.8n to=2.0n
meas tran edge when v(swap4)=$&half rise=1
foreach name final before supply_before supply_final edge
  if $name ge 1e30
    echo "Error: $name found nothing"
    quit
  end
end

* settled: the crossed difference, as a share of the pad difference, and the supply current over
* the last two 200 ps spans
let final_drift_pct = 100*abs(final - before)/abs(v(padp4)[0] - v(padn4)[0])
let supply_drift_pct = 100*abs(supply_final - supply_before)/abs(supply_final)
echo "chopper_final_drift_pct = $&final_drift_pct"
echo "chopper_supply_drift_pct = $&supply_drift_pct"
if final_drift_pct gt 0.1 or supply_drift_pct gt 0.1
  echo "Error: the crossed difference or the supply current is still moving at the end"
  quit
end
let error_mv = abs(difference - final)*1e3
let band_mv = abs(final)*10
let last_out = 1e30
meas tran last_out when error_mv=$&band_mv cross=last
if last_out ge 1e30
  echo "Error: the crossed difference never left its settling band"
  quit
end
let settle_ps = (last_out - edge)*1e12
echo "chopper_swap_settle_schematic_ps = $&settle_ps"
.endc
.end
