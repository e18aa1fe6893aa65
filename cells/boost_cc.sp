* boost_cc: capacitive-coupled current amplifier, seven thermometer slices
.subckt boost_cc inp inn b0 b1 b2 b3 b4 b5 b6 padp padn pref vdd vss dv_p0=0 dv_n0=0 dv_p1=0 dv_n1=0 dv_p2=0 dv_n2=0 dv_p3=0 dv_n3=0 dv_p4=0 dv_n4=0 dv_p5=0 dv_n5=0 dv_p6=0 dv_n6=0
.include parasitics.inc

* Each slice is a pair whose gates follow the pre-driver edges through Cc and rest at vcm
* through Rb (tau near 82 ps), so it steers its tail between the pads only around a transition.
* Cc (0.576 fF a pair fin) is about 6.6 times the gate with its contacts, so the extra current is
* mostly the mirrored tail, not gm times the edge.

* slice tail line, mirrored from the driver's reference (pref)
* 80 stacked PMOS fins carry ten times the reference's 8 into a 40-fin diode, about 5 uA a fin,
* the slice tails' density, so each slice's current is a ratio of fins to the driver's tail and
* follows it over the corners.
Xpleg vbs pref pltop vdd pfet nfin=80 sshared=1
Xpltop pltop pref vdd vdd pfet nfin=80 dshared=1
Xsd vbs vbs vss vss nfet nfin=40
* holds vbs against the tail kicks
Cvbs vbs vss {200f*cscale}

* gate common mode (DR31)
* With the gates resting at vdd, the slice on the boosted low pad fell under its saturation voltage
* at the peak of its gate kick, so its current followed the pad, the top codes compressed and the
* model misranked them. The gates now rest at the pads' own common mode, which is the low pad plus
* half the swing and follows the driver's and the slices' current, the termination, the line and
* the supply at every corner. A slice's Vgs at rest is then about what that half swing leaves
* above its saturation voltage, so the side on the low pad stays in saturation through its kick.
* Rtap: 10 kohm from each pad, about 0.25% of the pads' load. Rlow takes 4% off the tap, about
* 20 mV, which the top code's kick at tt needs. With Cvcm the tap settles in about 1 ns, so
* what a 1010 burst moves on the pads' common mode is gone well before the long runs are read.
Rtapp padp vcm {10k*rscale}
Rtapn padn vcm {10k*rscale}
Rlow vcm vss {120k*rscale}
* the gates' differential kicks cancel on vcm, and this holds what their mismatch leaves
Cvcm vcm vss {200f*cscale}

* one slice: a pair whose gates follow the pre-driver edges through cc and rest at vcm through rb,
* on a tail mirrored from vbs through an enable switch. Every part scales with its fins.
.subckt boost_slice inp inn en vbs vcm padp padn vdd vss fins=100 dvp=0 dvn=0
Ccp inp gp {0.576f*fins*cscale}
Ccn inn gn {0.576f*fins*cscale}
Rbp gp vcm {142.8k/fins*rscale}
Rbn gn vcm {142.8k/fins*rscale}
Xap padn gp s vss nfet nfin={fins} dvt={dvp}
Xan padp gn s vss nfet nfin={fins} dvt={dvn}
* the tail at half the pair's density keeps its saturation voltage low under the lowered source;
* the enable switch as wide as the tail drops about 25 mV
Xen s en u vss nfet nfin={2*fins} sshared=1
Xtl u vbs vss vss nfet nfin={2*fins} dshared=1
Cw_gp gp vss {0.15f*wire}
Cw_gn gn vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_u u vss {0.15f*wire}
.ends boost_slice

* thermometer slices, about 0.65 to 1.23 mA at tt (pair fins times 10 uA)
* The weights grow about 10% a slice, so the steps stay near 0.7 dB from ss with fast passives to
* ss_cold, whose steps are the largest. No base slice: code 0 is the driver alone, so no standing
* boost lifts it at the fast corners (DR28). The first two slices are a little smaller, since at ff,
* 0.735 V, -20 C with slow passives the steps fall with the code (0.808 and 0.811 dB for the first
* two against 0.730 dB for the last, with 66 and 73 fins, driver bench).
Xslice0 inp inn b0 vbs vcm padp padn vdd vss boost_slice fins=65 dvp={dv_p0} dvn={dv_n0}
Xslice1 inp inn b1 vbs vcm padp padn vdd vss boost_slice fins=71 dvp={dv_p1} dvn={dv_n1}
Xslice2 inp inn b2 vbs vcm padp padn vdd vss boost_slice fins=79 dvp={dv_p2} dvn={dv_n2}
Xslice3 inp inn b3 vbs vcm padp padn vdd vss boost_slice fins=87 dvp={dv_p3} dvn={dv_n3}
Xslice4 inp inn b4 vbs vcm padp padn vdd vss boost_slice fins=96 dvp={dv_p4} dvn={dv_n4}
Xslice5 inp inn b5 vbs vcm padp padn vdd vss boost_slice fins=107 dvp={dv_p5} dvn={dv_n5}
Xslice6 inp inn b6 vbs vcm padp padn vdd vss boost_slice fins=123 dvp={dv_p6} dvn={dv_n6}

* wire loads
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_b0 b0 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_b4 b4 vss {0.15f*wire}
Cw_b5 b5 vss {0.15f*wire}
Cw_b6 b6 vss {0.15f*wire}
Cw_padp padp vss {0.15f*wire}
Cw_padn padn vss {0.15f*wire}
Cw_vbs vbs vss {0.15f*wire}
Cw_pltop pltop vss {0.15f*wire}
Cw_vcm vcm vss {0.15f*wire}
Cw_pref pref vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends boost_cc
