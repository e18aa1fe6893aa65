* boost_cc: capacitive-coupled current amplifier, seven thermometer slices and a base slice
.subckt boost_cc inp inn b0 b1 b2 b3 b4 b5 b6 padp padn vbn vdd vss dv_pbase=0 dv_nbase=0 dv_p0=0 dv_n0=0 dv_p1=0 dv_n1=0 dv_p2=0 dv_n2=0 dv_p3=0 dv_n3=0 dv_p4=0 dv_n4=0 dv_p5=0 dv_n5=0 dv_p6=0 dv_n6=0
.include parasitics.inc

* Each slice is a pair whose gates follow the pre-driver edges through Cc and rest at vdd
* through Rb (tau near 90 ps), so it steers its tail between the pads only around a transition.
* Pair fins equal tail fins and Cc is five times the gate, so the pair switches fully at both
* ends of temperature and the extra current is the mirrored tail, not gm times the edge.
* Tails grow by about 9% a slice for 0.65 dB steps from the measured code-0 level, trimmed
* in simulation at ss and ss_cold because the top slices compress as the pads go low.

* base slice, always on: 10 fins, about 0.09 mA
Ccpbase inp gpbase {3.5f*cscale}
Ccnbase inn gnbase {3.5f*cscale}
Rbpbase gpbase vdd {21429*rscale}
Rbnbase gnbase vdd {21429*rscale}
Napbase padn gpbase sbase vss nmos_lvt l=20n nfin=10 delvtrand={dv_pbase} asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nanbase padp gnbase sbase vss nmos_lvt l=20n nfin=10 delvtrand={dv_nbase} asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
* twice the tail width keeps the enable drop near 40 mV
Nenbase sbase vdd ubase vss nmos_lvt l=20n nfin=20 asej={10*fin_area} adej={20*fin_area} psej={10*fin_perimeter} pdej={20*fin_perimeter}
Ntlbase ubase vbn vss vss nmos_lvt l=20n nfin=10 asej={10*fin_area} adej={5*fin_area} psej={10*fin_perimeter} pdej={5*fin_perimeter}

* slice 0: 57 fins, about 0.51 mA
Ccp0 inp gp0 {19.9f*cscale}
Ccn0 inn gn0 {19.9f*cscale}
Rbp0 gp0 vdd {3759*rscale}
Rbn0 gn0 vdd {3759*rscale}
Nap0 padn gp0 s0 vss nmos_lvt l=20n nfin=57 delvtrand={dv_p0} asej={57*fin_area} adej={57*fin_area} psej={57*fin_perimeter} pdej={57*fin_perimeter}
Nan0 padp gn0 s0 vss nmos_lvt l=20n nfin=57 delvtrand={dv_n0} asej={57*fin_area} adej={57*fin_area} psej={57*fin_perimeter} pdej={57*fin_perimeter}
Nen0 s0 b0 u0 vss nmos_lvt l=20n nfin=114 asej={57*fin_area} adej={114*fin_area} psej={57*fin_perimeter} pdej={114*fin_perimeter}
Ntl0 u0 vbn vss vss nmos_lvt l=20n nfin=57 asej={57*fin_area} adej={28.5*fin_area} psej={57*fin_perimeter} pdej={28.5*fin_perimeter}

* slice 1: 62 fins, about 0.56 mA
Ccp1 inp gp1 {21.7f*cscale}
Ccn1 inn gn1 {21.7f*cscale}
Rbp1 gp1 vdd {3456*rscale}
Rbn1 gn1 vdd {3456*rscale}
Nap1 padn gp1 s1 vss nmos_lvt l=20n nfin=62 delvtrand={dv_p1} asej={62*fin_area} adej={62*fin_area} psej={62*fin_perimeter} pdej={62*fin_perimeter}
Nan1 padp gn1 s1 vss nmos_lvt l=20n nfin=62 delvtrand={dv_n1} asej={62*fin_area} adej={62*fin_area} psej={62*fin_perimeter} pdej={62*fin_perimeter}
Nen1 s1 b1 u1 vss nmos_lvt l=20n nfin=124 asej={62*fin_area} adej={124*fin_area} psej={62*fin_perimeter} pdej={124*fin_perimeter}
Ntl1 u1 vbn vss vss nmos_lvt l=20n nfin=62 asej={62*fin_area} adej={31*fin_area} psej={62*fin_perimeter} pdej={31*fin_perimeter}

* slice 2: 68 fins, about 0.61 mA
Ccp2 inp gp2 {23.8f*cscale}
Ccn2 inn gn2 {23.8f*cscale}
Rbp2 gp2 vdd {3151*rscale}
Rbn2 gn2 vdd {3151*rscale}
Nap2 padn gp2 s2 vss nmos_lvt l=20n nfin=68 delvtrand={dv_p2} asej={68*fin_area} adej={68*fin_area} psej={68*fin_perimeter} pdej={68*fin_perimeter}
Nan2 padp gn2 s2 vss nmos_lvt l=20n nfin=68 delvtrand={dv_n2} asej={68*fin_area} adej={68*fin_area} psej={68*fin_perimeter} pdej={68*fin_perimeter}
Nen2 s2 b2 u2 vss nmos_lvt l=20n nfin=136 asej={68*fin_area} adej={136*fin_area} psej={68*fin_perimeter} pdej={136*fin_perimeter}
Ntl2 u2 vbn vss vss nmos_lvt l=20n nfin=68 asej={68*fin_area} adej={34*fin_area} psej={68*fin_perimeter} pdej={34*fin_perimeter}

* slice 3: 76 fins, about 0.68 mA
Ccp3 inp gp3 {26.6f*cscale}
Ccn3 inn gn3 {26.6f*cscale}
Rbp3 gp3 vdd {2820*rscale}
Rbn3 gn3 vdd {2820*rscale}
Nap3 padn gp3 s3 vss nmos_lvt l=20n nfin=76 delvtrand={dv_p3} asej={76*fin_area} adej={76*fin_area} psej={76*fin_perimeter} pdej={76*fin_perimeter}
Nan3 padp gn3 s3 vss nmos_lvt l=20n nfin=76 delvtrand={dv_n3} asej={76*fin_area} adej={76*fin_area} psej={76*fin_perimeter} pdej={76*fin_perimeter}
Nen3 s3 b3 u3 vss nmos_lvt l=20n nfin=152 asej={76*fin_area} adej={152*fin_area} psej={76*fin_perimeter} pdej={152*fin_perimeter}
Ntl3 u3 vbn vss vss nmos_lvt l=20n nfin=76 asej={76*fin_area} adej={38*fin_area} psej={76*fin_perimeter} pdej={38*fin_perimeter}

* slice 4: 85 fins, about 0.77 mA
Ccp4 inp gp4 {29.7f*cscale}
Ccn4 inn gn4 {29.7f*cscale}
Rbp4 gp4 vdd {2521*rscale}
Rbn4 gn4 vdd {2521*rscale}
Nap4 padn gp4 s4 vss nmos_lvt l=20n nfin=85 delvtrand={dv_p4} asej={85*fin_area} adej={85*fin_area} psej={85*fin_perimeter} pdej={85*fin_perimeter}
Nan4 padp gn4 s4 vss nmos_lvt l=20n nfin=85 delvtrand={dv_n4} asej={85*fin_area} adej={85*fin_area} psej={85*fin_perimeter} pdej={85*fin_perimeter}
Nen4 s4 b4 u4 vss nmos_lvt l=20n nfin=170 asej={85*fin_area} adej={170*fin_area} psej={85*fin_perimeter} pdej={170*fin_perimeter}
Ntl4 u4 vbn vss vss nmos_lvt l=20n nfin=85 asej={85*fin_area} adej={42.5*fin_area} psej={85*fin_perimeter} pdej={42.5*fin_perimeter}

* slice 5: 99 fins, about 0.89 mA
Ccp5 inp gp5 {34.6f*cscale}
Ccn5 inn gn5 {34.6f*cscale}
Rbp5 gp5 vdd {2165*rscale}
Rbn5 gn5 vdd {2165*rscale}
Nap5 padn gp5 s5 vss nmos_lvt l=20n nfin=99 delvtrand={dv_p5} asej={99*fin_area} adej={99*fin_area} psej={99*fin_perimeter} pdej={99*fin_perimeter}
Nan5 padp gn5 s5 vss nmos_lvt l=20n nfin=99 delvtrand={dv_n5} asej={99*fin_area} adej={99*fin_area} psej={99*fin_perimeter} pdej={99*fin_perimeter}
Nen5 s5 b5 u5 vss nmos_lvt l=20n nfin=198 asej={99*fin_area} adej={198*fin_area} psej={99*fin_perimeter} pdej={198*fin_perimeter}
Ntl5 u5 vbn vss vss nmos_lvt l=20n nfin=99 asej={99*fin_area} adej={49.5*fin_area} psej={99*fin_perimeter} pdej={49.5*fin_perimeter}

* slice 6: 114 fins, about 1.03 mA
* 6% under the ss fit, because the driver's main current now falls about 2% from ss to ss_cold
* and the full slice put the top step there at 0.79 dB
Ccp6 inp gp6 {39.9f*cscale}
Ccn6 inn gn6 {39.9f*cscale}
Rbp6 gp6 vdd {1880*rscale}
Rbn6 gn6 vdd {1880*rscale}
Nap6 padn gp6 s6 vss nmos_lvt l=20n nfin=114 delvtrand={dv_p6} asej={114*fin_area} adej={114*fin_area} psej={114*fin_perimeter} pdej={114*fin_perimeter}
Nan6 padp gn6 s6 vss nmos_lvt l=20n nfin=114 delvtrand={dv_n6} asej={114*fin_area} adej={114*fin_area} psej={114*fin_perimeter} pdej={114*fin_perimeter}
Nen6 s6 b6 u6 vss nmos_lvt l=20n nfin=228 asej={114*fin_area} adej={228*fin_area} psej={114*fin_perimeter} pdej={228*fin_perimeter}
Ntl6 u6 vbn vss vss nmos_lvt l=20n nfin=114 asej={114*fin_area} adej={57*fin_area} psej={114*fin_perimeter} pdej={57*fin_perimeter}

* contacts and local interconnect
Cc_sbase sbase vss {40*contact_ground*wire}
Cc_padn padn vss {571*contact_ground*wire}
Cc_padp padp vss {571*contact_ground*wire}
Cc_s0 s0 vss {228*contact_ground*wire}
Cc_s1 s1 vss {248*contact_ground*wire}
Cc_s2 s2 vss {272*contact_ground*wire}
Cc_s3 s3 vss {304*contact_ground*wire}
Cc_s4 s4 vss {340*contact_ground*wire}
Cc_s5 s5 vss {396*contact_ground*wire}
Cc_s6 s6 vss {456*contact_ground*wire}
Cc_gpbase gpbase vss {10*gate_ground*wire}
Cc_gnbase gnbase vss {10*gate_ground*wire}
Cc_vbn vbn vss {571*gate_ground*wire}
Cc_gp0 gp0 vss {57*gate_ground*wire}
Cc_gn0 gn0 vss {57*gate_ground*wire}
Cc_b0 b0 vss {114*gate_ground*wire}
Cc_gp1 gp1 vss {62*gate_ground*wire}
Cc_gn1 gn1 vss {62*gate_ground*wire}
Cc_b1 b1 vss {124*gate_ground*wire}
Cc_gp2 gp2 vss {68*gate_ground*wire}
Cc_gn2 gn2 vss {68*gate_ground*wire}
Cc_b2 b2 vss {136*gate_ground*wire}
Cc_gp3 gp3 vss {76*gate_ground*wire}
Cc_gn3 gn3 vss {76*gate_ground*wire}
Cc_b3 b3 vss {152*gate_ground*wire}
Cc_gp4 gp4 vss {85*gate_ground*wire}
Cc_gn4 gn4 vss {85*gate_ground*wire}
Cc_b4 b4 vss {170*gate_ground*wire}
Cc_gp5 gp5 vss {99*gate_ground*wire}
Cc_gn5 gn5 vss {99*gate_ground*wire}
Cc_b5 b5 vss {198*gate_ground*wire}
Cc_gp6 gp6 vss {114*gate_ground*wire}
Cc_gn6 gn6 vss {114*gate_ground*wire}
Cc_b6 b6 vss {228*gate_ground*wire}
Ccd_apbase padn gpbase {10*contact_gate*wire}
Ccd_anbase padp gnbase {10*contact_gate*wire}
Ccd_ap0 padn gp0 {57*contact_gate*wire}
Ccd_an0 padp gn0 {57*contact_gate*wire}
Ccd_en0 s0 b0 {114*contact_gate*wire}
Ccd_ap1 padn gp1 {62*contact_gate*wire}
Ccd_an1 padp gn1 {62*contact_gate*wire}
Ccd_en1 s1 b1 {124*contact_gate*wire}
Ccd_ap2 padn gp2 {68*contact_gate*wire}
Ccd_an2 padp gn2 {68*contact_gate*wire}
Ccd_en2 s2 b2 {136*contact_gate*wire}
Ccd_ap3 padn gp3 {76*contact_gate*wire}
Ccd_an3 padp gn3 {76*contact_gate*wire}
Ccd_en3 s3 b3 {152*contact_gate*wire}
Ccd_ap4 padn gp4 {85*contact_gate*wire}
Ccd_an4 padp gn4 {85*contact_gate*wire}
Ccd_en4 s4 b4 {170*contact_gate*wire}
Ccd_ap5 padn gp5 {99*contact_gate*wire}
Ccd_an5 padp gn5 {99*contact_gate*wire}
Ccd_en5 s5 b5 {198*contact_gate*wire}
Ccd_ap6 padn gp6 {114*contact_gate*wire}
Ccd_an6 padp gn6 {114*contact_gate*wire}
Ccd_en6 s6 b6 {228*contact_gate*wire}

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
Cw_vbn vbn vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
Cw_gpbase gpbase vss {0.15f*wire}
Cw_gnbase gnbase vss {0.15f*wire}
Cw_sbase sbase vss {0.15f*wire}
Cw_ubase ubase vss {0.15f*wire}
Cw_gp0 gp0 vss {0.15f*wire}
Cw_gn0 gn0 vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_u0 u0 vss {0.15f*wire}
Cw_gp1 gp1 vss {0.15f*wire}
Cw_gn1 gn1 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_u1 u1 vss {0.15f*wire}
Cw_gp2 gp2 vss {0.15f*wire}
Cw_gn2 gn2 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_gp3 gp3 vss {0.15f*wire}
Cw_gn3 gn3 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_u3 u3 vss {0.15f*wire}
Cw_gp4 gp4 vss {0.15f*wire}
Cw_gn4 gn4 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
Cw_u4 u4 vss {0.15f*wire}
Cw_gp5 gp5 vss {0.15f*wire}
Cw_gn5 gn5 vss {0.15f*wire}
Cw_s5 s5 vss {0.15f*wire}
Cw_u5 u5 vss {0.15f*wire}
Cw_gp6 gp6 vss {0.15f*wire}
Cw_gn6 gn6 vss {0.15f*wire}
Cw_s6 s6 vss {0.15f*wire}
Cw_u6 u6 vss {0.15f*wire}
.ends boost_cc
