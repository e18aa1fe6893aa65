* boost_cc: capacitive-coupled current amplifier, seven thermometer slices and a base slice
.subckt boost_cc inp inn b0 b1 b2 b3 b4 b5 b6 padp padn vbn vdd vss dv_pbase=0 dv_nbase=0 dv_p0=0 dv_n0=0 dv_p1=0 dv_n1=0 dv_p2=0 dv_n2=0 dv_p3=0 dv_n3=0 dv_p4=0 dv_n4=0 dv_p5=0 dv_n5=0 dv_p6=0 dv_n6=0
.include parasitics.inc

* Each slice is a pair whose gates follow the pre-driver edges through Cc and rest at vdd
* through Rb (tau near 82 ps), so it steers its tail between the pads only around a transition.
* Pair fins equal tail fins, and Cc (0.576 fF a fin) is about 6.6 times the gate with its
* contacts, so the extra current is mostly the mirrored tail, not gm times the edge. Cc at 1.1
* times 0.524 fF a fin raised code 7 with fast passives by 0.03 dB and cut the cold steps with
* slow passives by about 0.01 dB; a larger Cc lengthens tau and costs code 7 with slow passives.
* The slices are weighted for equal steps and sized at the crossings of the specification's
* ranges, not at the paired corners alone. The step grows about a fifth from hot to cold and the
* code-0 level moves 0.5 dB with the passives, so the steps have little room either way
* (code 7 at 4 dB when hot and fast passives, every step under 0.8 dB when cold).

* base slice, always on: 38 fins, about 0.34 mA, lifts code 0 to just under 0 dB when cold
Ccpbase inp gpbase {21.9f*cscale}
Ccnbase inn gnbase {21.9f*cscale}
Rbpbase gpbase vdd {3757*rscale}
Rbnbase gnbase vdd {3757*rscale}
Napbase padn gpbase sbase vss nmos_lvt l=20n nfin=38 delvtrand={dv_pbase} asej={38*fin_area} adej={38*fin_area} psej={38*fin_perimeter} pdej={38*fin_perimeter}
Nanbase padp gnbase sbase vss nmos_lvt l=20n nfin=38 delvtrand={dv_nbase} asej={38*fin_area} adej={38*fin_area} psej={38*fin_perimeter} pdej={38*fin_perimeter}
* twice the tail width keeps the enable drop near 40 mV
Nenbase sbase vdd ubase vss nmos_lvt l=20n nfin=76 asej={38*fin_area} adej={76*fin_area} psej={38*fin_perimeter} pdej={76*fin_perimeter}
Ntlbase ubase vbn vss vss nmos_lvt l=20n nfin=38 asej={38*fin_area} adej={19*fin_area} psej={38*fin_perimeter} pdej={19*fin_perimeter}

* slice 0: 77 fins, about 0.69 mA
Ccp0 inp gp0 {44.3f*cscale}
Ccn0 inn gn0 {44.3f*cscale}
Rbp0 gp0 vdd {1854*rscale}
Rbn0 gn0 vdd {1854*rscale}
Nap0 padn gp0 s0 vss nmos_lvt l=20n nfin=77 delvtrand={dv_p0} asej={77*fin_area} adej={77*fin_area} psej={77*fin_perimeter} pdej={77*fin_perimeter}
Nan0 padp gn0 s0 vss nmos_lvt l=20n nfin=77 delvtrand={dv_n0} asej={77*fin_area} adej={77*fin_area} psej={77*fin_perimeter} pdej={77*fin_perimeter}
Nen0 s0 b0 u0 vss nmos_lvt l=20n nfin=154 asej={77*fin_area} adej={154*fin_area} psej={77*fin_perimeter} pdej={154*fin_perimeter}
Ntl0 u0 vbn vss vss nmos_lvt l=20n nfin=77 asej={77*fin_area} adej={38.5*fin_area} psej={77*fin_perimeter} pdej={38.5*fin_perimeter}

* slice 1: 86 fins, about 0.77 mA
Ccp1 inp gp1 {49.6f*cscale}
Ccn1 inn gn1 {49.6f*cscale}
Rbp1 gp1 vdd {1660*rscale}
Rbn1 gn1 vdd {1660*rscale}
Nap1 padn gp1 s1 vss nmos_lvt l=20n nfin=86 delvtrand={dv_p1} asej={86*fin_area} adej={86*fin_area} psej={86*fin_perimeter} pdej={86*fin_perimeter}
Nan1 padp gn1 s1 vss nmos_lvt l=20n nfin=86 delvtrand={dv_n1} asej={86*fin_area} adej={86*fin_area} psej={86*fin_perimeter} pdej={86*fin_perimeter}
Nen1 s1 b1 u1 vss nmos_lvt l=20n nfin=172 asej={86*fin_area} adej={172*fin_area} psej={86*fin_perimeter} pdej={172*fin_perimeter}
Ntl1 u1 vbn vss vss nmos_lvt l=20n nfin=86 asej={86*fin_area} adej={43*fin_area} psej={86*fin_perimeter} pdej={43*fin_perimeter}

* slice 2: 96 fins, about 0.86 mA
Ccp2 inp gp2 {55.3f*cscale}
Ccn2 inn gn2 {55.3f*cscale}
Rbp2 gp2 vdd {1487*rscale}
Rbn2 gn2 vdd {1487*rscale}
Nap2 padn gp2 s2 vss nmos_lvt l=20n nfin=96 delvtrand={dv_p2} asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nan2 padp gn2 s2 vss nmos_lvt l=20n nfin=96 delvtrand={dv_n2} asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Nen2 s2 b2 u2 vss nmos_lvt l=20n nfin=192 asej={96*fin_area} adej={192*fin_area} psej={96*fin_perimeter} pdej={192*fin_perimeter}
Ntl2 u2 vbn vss vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={48*fin_area} psej={96*fin_perimeter} pdej={48*fin_perimeter}

* slice 3: 107 fins, about 0.96 mA
Ccp3 inp gp3 {61.7f*cscale}
Ccn3 inn gn3 {61.7f*cscale}
Rbp3 gp3 vdd {1334*rscale}
Rbn3 gn3 vdd {1334*rscale}
Nap3 padn gp3 s3 vss nmos_lvt l=20n nfin=107 delvtrand={dv_p3} asej={107*fin_area} adej={107*fin_area} psej={107*fin_perimeter} pdej={107*fin_perimeter}
Nan3 padp gn3 s3 vss nmos_lvt l=20n nfin=107 delvtrand={dv_n3} asej={107*fin_area} adej={107*fin_area} psej={107*fin_perimeter} pdej={107*fin_perimeter}
Nen3 s3 b3 u3 vss nmos_lvt l=20n nfin=214 asej={107*fin_area} adej={214*fin_area} psej={107*fin_perimeter} pdej={214*fin_perimeter}
Ntl3 u3 vbn vss vss nmos_lvt l=20n nfin=107 asej={107*fin_area} adej={53.5*fin_area} psej={107*fin_perimeter} pdej={53.5*fin_perimeter}

* slice 4: 120 fins, about 1.08 mA
Ccp4 inp gp4 {69.2f*cscale}
Ccn4 inn gn4 {69.2f*cscale}
Rbp4 gp4 vdd {1190*rscale}
Rbn4 gn4 vdd {1190*rscale}
Nap4 padn gp4 s4 vss nmos_lvt l=20n nfin=120 delvtrand={dv_p4} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}
Nan4 padp gn4 s4 vss nmos_lvt l=20n nfin=120 delvtrand={dv_n4} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}
Nen4 s4 b4 u4 vss nmos_lvt l=20n nfin=240 asej={120*fin_area} adej={240*fin_area} psej={120*fin_perimeter} pdej={240*fin_perimeter}
Ntl4 u4 vbn vss vss nmos_lvt l=20n nfin=120 asej={120*fin_area} adej={60*fin_area} psej={120*fin_perimeter} pdej={60*fin_perimeter}

* slice 5: 136 fins, about 1.22 mA
Ccp5 inp gp5 {78.4f*cscale}
Ccn5 inn gn5 {78.4f*cscale}
Rbp5 gp5 vdd {1050*rscale}
Rbn5 gn5 vdd {1050*rscale}
Nap5 padn gp5 s5 vss nmos_lvt l=20n nfin=136 delvtrand={dv_p5} asej={136*fin_area} adej={136*fin_area} psej={136*fin_perimeter} pdej={136*fin_perimeter}
Nan5 padp gn5 s5 vss nmos_lvt l=20n nfin=136 delvtrand={dv_n5} asej={136*fin_area} adej={136*fin_area} psej={136*fin_perimeter} pdej={136*fin_perimeter}
Nen5 s5 b5 u5 vss nmos_lvt l=20n nfin=272 asej={136*fin_area} adej={272*fin_area} psej={136*fin_perimeter} pdej={272*fin_perimeter}
Ntl5 u5 vbn vss vss nmos_lvt l=20n nfin=136 asej={136*fin_area} adej={68*fin_area} psej={136*fin_perimeter} pdej={68*fin_perimeter}

* slice 6: 172 fins, about 1.55 mA, above the ladder because the top slices lose headroom when hot
Ccp6 inp gp6 {99.1f*cscale}
Ccn6 inn gn6 {99.1f*cscale}
Rbp6 gp6 vdd {830*rscale}
Rbn6 gn6 vdd {830*rscale}
Nap6 padn gp6 s6 vss nmos_lvt l=20n nfin=172 delvtrand={dv_p6} asej={172*fin_area} adej={172*fin_area} psej={172*fin_perimeter} pdej={172*fin_perimeter}
Nan6 padp gn6 s6 vss nmos_lvt l=20n nfin=172 delvtrand={dv_n6} asej={172*fin_area} adej={172*fin_area} psej={172*fin_perimeter} pdej={172*fin_perimeter}
Nen6 s6 b6 u6 vss nmos_lvt l=20n nfin=344 asej={172*fin_area} adej={344*fin_area} psej={172*fin_perimeter} pdej={344*fin_perimeter}
Ntl6 u6 vbn vss vss nmos_lvt l=20n nfin=172 asej={172*fin_area} adej={86*fin_area} psej={172*fin_perimeter} pdej={86*fin_perimeter}

* contacts and local interconnect
Cc_sbase sbase vss {152*contact_ground*wire}
Cc_padn padn vss {832*contact_ground*wire}
Cc_padp padp vss {832*contact_ground*wire}
Cc_s0 s0 vss {308*contact_ground*wire}
Cc_s1 s1 vss {344*contact_ground*wire}
Cc_s2 s2 vss {384*contact_ground*wire}
Cc_s3 s3 vss {428*contact_ground*wire}
Cc_s4 s4 vss {480*contact_ground*wire}
Cc_s5 s5 vss {544*contact_ground*wire}
Cc_s6 s6 vss {688*contact_ground*wire}
Cc_gpbase gpbase vss {38*gate_ground*wire}
Cc_gnbase gnbase vss {38*gate_ground*wire}
Cc_vbn vbn vss {832*gate_ground*wire}
Cc_gp0 gp0 vss {77*gate_ground*wire}
Cc_gn0 gn0 vss {77*gate_ground*wire}
Cc_b0 b0 vss {154*gate_ground*wire}
Cc_gp1 gp1 vss {86*gate_ground*wire}
Cc_gn1 gn1 vss {86*gate_ground*wire}
Cc_b1 b1 vss {172*gate_ground*wire}
Cc_gp2 gp2 vss {96*gate_ground*wire}
Cc_gn2 gn2 vss {96*gate_ground*wire}
Cc_b2 b2 vss {192*gate_ground*wire}
Cc_gp3 gp3 vss {107*gate_ground*wire}
Cc_gn3 gn3 vss {107*gate_ground*wire}
Cc_b3 b3 vss {214*gate_ground*wire}
Cc_gp4 gp4 vss {120*gate_ground*wire}
Cc_gn4 gn4 vss {120*gate_ground*wire}
Cc_b4 b4 vss {240*gate_ground*wire}
Cc_gp5 gp5 vss {136*gate_ground*wire}
Cc_gn5 gn5 vss {136*gate_ground*wire}
Cc_b5 b5 vss {272*gate_ground*wire}
Cc_gp6 gp6 vss {172*gate_ground*wire}
Cc_gn6 gn6 vss {172*gate_ground*wire}
Cc_b6 b6 vss {344*gate_ground*wire}
Ccd_apbase padn gpbase {38*contact_gate*wire}
Ccd_anbase padp gnbase {38*contact_gate*wire}
Ccd_enbase sbase vdd {76*contact_gate*wire}
Ccd_ap0 padn gp0 {77*contact_gate*wire}
Ccd_an0 padp gn0 {77*contact_gate*wire}
Ccd_en0 s0 b0 {154*contact_gate*wire}
Ccd_ap1 padn gp1 {86*contact_gate*wire}
Ccd_an1 padp gn1 {86*contact_gate*wire}
Ccd_en1 s1 b1 {172*contact_gate*wire}
Ccd_ap2 padn gp2 {96*contact_gate*wire}
Ccd_an2 padp gn2 {96*contact_gate*wire}
Ccd_en2 s2 b2 {192*contact_gate*wire}
Ccd_ap3 padn gp3 {107*contact_gate*wire}
Ccd_an3 padp gn3 {107*contact_gate*wire}
Ccd_en3 s3 b3 {214*contact_gate*wire}
Ccd_ap4 padn gp4 {120*contact_gate*wire}
Ccd_an4 padp gn4 {120*contact_gate*wire}
Ccd_en4 s4 b4 {240*contact_gate*wire}
Ccd_ap5 padn gp5 {136*contact_gate*wire}
Ccd_an5 padp gn5 {136*contact_gate*wire}
Ccd_en5 s5 b5 {272*contact_gate*wire}
Ccd_ap6 padn gp6 {172*contact_gate*wire}
Ccd_an6 padp gn6 {172*contact_gate*wire}
Ccd_en6 s6 b6 {344*contact_gate*wire}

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
