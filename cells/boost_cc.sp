* boost_cc: capacitive-coupled current amplifier, seven thermometer slices and a base slice
.subckt boost_cc inp inn b0 b1 b2 b3 b4 b5 b6 padp padn vdd vss dv_pbase=0 dv_nbase=0 dv_p0=0 dv_n0=0 dv_p1=0 dv_n1=0 dv_p2=0 dv_n2=0 dv_p3=0 dv_n3=0 dv_p4=0 dv_n4=0 dv_p5=0 dv_n5=0 dv_p6=0 dv_n6=0
.include parasitics.inc

* Each slice is a pair whose gates follow the pre-driver edges through Cc and rest at vdd
* through Rb (tau near 82 ps), so it steers its tail between the pads only around a transition.
* Pair fins equal tail fins, and Cc (0.576 fF a fin) is about 6.6 times the gate with its
* contacts, so the extra current is mostly the mirrored tail, not gm times the edge. Cc at 0.9
* and 1.1 times moved every figure by hundredths of a dB.
* On a constant tail current the boost falls about 1.5 dB from cold to hot, which no ladder of
* 0.8 dB steps can span. The tails therefore sit on their own bias, a diode fed by a resistor from
* vdd. Its current rises about a tenth from cold to hot as the diode's Vgs falls, and with the
* resistors' 15% it also rises when the passives are fast, which is where the 1010 is already
* strongest. With settled runs, code 7 then spans 4.08 dB (hot, fast passives) to 5.30 dB (cold,
* 0.735 V) with slow transistors, and the steps are 0.55 to 0.78 dB there.
* The weights grow about 10% a slice, with the top slice larger because it loses headroom first
* when hot, so the steps are flat at ss_cold and fall slowly with the code when hot.

* slice bias: 20 fins at 10 uA a fin at tt, the density of the tails
Rsb vdd vbs {1570*rscale}
Xsd vbs vbs vss vss nfet nfin=20
* holds vbs against the tail kicks, about 80 ps with the diode
Cvbs vbs vss {200f*cscale}

* one slice: a pair whose gates follow the pre-driver edges through cc and rest at vdd through rb,
* on a tail mirrored from vbs through an enable switch. Every part scales with its fins.
.subckt boost_slice inp inn en vbs padp padn vdd vss fins=100 dvp=0 dvn=0
Ccp inp gp {0.576f*fins*cscale}
Ccn inn gn {0.576f*fins*cscale}
Rbp gp vdd {142.8k/fins*rscale}
Rbn gn vdd {142.8k/fins*rscale}
Xap padn gp s vss nfet nfin={fins} dvt={dvp}
Xan padp gn s vss nfet nfin={fins} dvt={dvn}
* twice the tail width keeps the enable drop near 40 mV
Xen s en u vss nfet nfin={2*fins} sshared=1
Xtl u vbs vss vss nfet nfin={fins} dshared=1
Cw_gp gp vss {0.15f*wire}
Cw_gn gn vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_u u vss {0.15f*wire}
.ends boost_slice

* base slice, always on: 38 fins, about 0.36 mA at tt, lifts every code by about 0.3 dB so that
* code 7 reaches 4 dB hot with fast passives
Xbase inp inn vdd vbs padp padn vdd vss boost_slice fins=38 dvp={dv_pbase} dvn={dv_nbase}

* thermometer slices, about 0.78 to 1.47 mA at tt
Xslice0 inp inn b0 vbs padp padn vdd vss boost_slice fins=83 dvp={dv_p0} dvn={dv_n0}
Xslice1 inp inn b1 vbs padp padn vdd vss boost_slice fins=91 dvp={dv_p1} dvn={dv_n1}
Xslice2 inp inn b2 vbs padp padn vdd vss boost_slice fins=100 dvp={dv_p2} dvn={dv_n2}
Xslice3 inp inn b3 vbs padp padn vdd vss boost_slice fins=110 dvp={dv_p3} dvn={dv_n3}
Xslice4 inp inn b4 vbs padp padn vdd vss boost_slice fins=120 dvp={dv_p4} dvn={dv_n4}
Xslice5 inp inn b5 vbs padp padn vdd vss boost_slice fins=134 dvp={dv_p5} dvn={dv_n5}
Xslice6 inp inn b6 vbs padp padn vdd vss boost_slice fins=156 dvp={dv_p6} dvn={dv_n6}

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
Cw_vdd vdd vss {0.15f*wire}
.ends boost_cc
