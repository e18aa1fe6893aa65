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
Nsd vbs vbs vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter}
* holds vbs against the tail kicks, about 80 ps with the diode
Cvbs vbs vss {200f*cscale}

* base slice, always on: 38 fins, about 0.36 mA at tt, lifts every code by about 0.3 dB so that
* code 7 reaches 4 dB hot with fast passives
Ccpbase inp gpbase {21.9f*cscale}
Ccnbase inn gnbase {21.9f*cscale}
Rbpbase gpbase vdd {3757*rscale}
Rbnbase gnbase vdd {3757*rscale}
Napbase padn gpbase sbase vss nmos_lvt l=20n nfin=38 delvtrand={dv_pbase} asej={38*fin_area} adej={38*fin_area} psej={38*fin_perimeter} pdej={38*fin_perimeter}
Nanbase padp gnbase sbase vss nmos_lvt l=20n nfin=38 delvtrand={dv_nbase} asej={38*fin_area} adej={38*fin_area} psej={38*fin_perimeter} pdej={38*fin_perimeter}
* twice the tail width keeps the enable drop near 40 mV
Nenbase sbase vdd ubase vss nmos_lvt l=20n nfin=76 asej={38*fin_area} adej={76*fin_area} psej={38*fin_perimeter} pdej={76*fin_perimeter}
Ntlbase ubase vbs vss vss nmos_lvt l=20n nfin=38 asej={38*fin_area} adej={19*fin_area} psej={38*fin_perimeter} pdej={19*fin_perimeter}

* slice 0: 83 fins, about 0.78 mA at tt
Ccp0 inp gp0 {47.8f*cscale}
Ccn0 inn gn0 {47.8f*cscale}
Rbp0 gp0 vdd {1720*rscale}
Rbn0 gn0 vdd {1720*rscale}
Nap0 padn gp0 s0 vss nmos_lvt l=20n nfin=83 delvtrand={dv_p0} asej={83*fin_area} adej={83*fin_area} psej={83*fin_perimeter} pdej={83*fin_perimeter}
Nan0 padp gn0 s0 vss nmos_lvt l=20n nfin=83 delvtrand={dv_n0} asej={83*fin_area} adej={83*fin_area} psej={83*fin_perimeter} pdej={83*fin_perimeter}
Nen0 s0 b0 u0 vss nmos_lvt l=20n nfin=166 asej={83*fin_area} adej={166*fin_area} psej={83*fin_perimeter} pdej={166*fin_perimeter}
Ntl0 u0 vbs vss vss nmos_lvt l=20n nfin=83 asej={83*fin_area} adej={41.5*fin_area} psej={83*fin_perimeter} pdej={41.5*fin_perimeter}

* slice 1: 91 fins, about 0.86 mA
Ccp1 inp gp1 {52.4f*cscale}
Ccn1 inn gn1 {52.4f*cscale}
Rbp1 gp1 vdd {1569*rscale}
Rbn1 gn1 vdd {1569*rscale}
Nap1 padn gp1 s1 vss nmos_lvt l=20n nfin=91 delvtrand={dv_p1} asej={91*fin_area} adej={91*fin_area} psej={91*fin_perimeter} pdej={91*fin_perimeter}
Nan1 padp gn1 s1 vss nmos_lvt l=20n nfin=91 delvtrand={dv_n1} asej={91*fin_area} adej={91*fin_area} psej={91*fin_perimeter} pdej={91*fin_perimeter}
Nen1 s1 b1 u1 vss nmos_lvt l=20n nfin=182 asej={91*fin_area} adej={182*fin_area} psej={91*fin_perimeter} pdej={182*fin_perimeter}
Ntl1 u1 vbs vss vss nmos_lvt l=20n nfin=91 asej={91*fin_area} adej={45.5*fin_area} psej={91*fin_perimeter} pdej={45.5*fin_perimeter}

* slice 2: 100 fins, about 0.94 mA
Ccp2 inp gp2 {57.6f*cscale}
Ccn2 inn gn2 {57.6f*cscale}
Rbp2 gp2 vdd {1428*rscale}
Rbn2 gn2 vdd {1428*rscale}
Nap2 padn gp2 s2 vss nmos_lvt l=20n nfin=100 delvtrand={dv_p2} asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter}
Nan2 padp gn2 s2 vss nmos_lvt l=20n nfin=100 delvtrand={dv_n2} asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter}
Nen2 s2 b2 u2 vss nmos_lvt l=20n nfin=200 asej={100*fin_area} adej={200*fin_area} psej={100*fin_perimeter} pdej={200*fin_perimeter}
Ntl2 u2 vbs vss vss nmos_lvt l=20n nfin=100 asej={100*fin_area} adej={50*fin_area} psej={100*fin_perimeter} pdej={50*fin_perimeter}

* slice 3: 110 fins, about 1.03 mA
Ccp3 inp gp3 {63.4f*cscale}
Ccn3 inn gn3 {63.4f*cscale}
Rbp3 gp3 vdd {1298*rscale}
Rbn3 gn3 vdd {1298*rscale}
Nap3 padn gp3 s3 vss nmos_lvt l=20n nfin=110 delvtrand={dv_p3} asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter}
Nan3 padp gn3 s3 vss nmos_lvt l=20n nfin=110 delvtrand={dv_n3} asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter}
Nen3 s3 b3 u3 vss nmos_lvt l=20n nfin=220 asej={110*fin_area} adej={220*fin_area} psej={110*fin_perimeter} pdej={220*fin_perimeter}
Ntl3 u3 vbs vss vss nmos_lvt l=20n nfin=110 asej={110*fin_area} adej={55*fin_area} psej={110*fin_perimeter} pdej={55*fin_perimeter}

* slice 4: 120 fins, about 1.13 mA
Ccp4 inp gp4 {69.1f*cscale}
Ccn4 inn gn4 {69.1f*cscale}
Rbp4 gp4 vdd {1190*rscale}
Rbn4 gn4 vdd {1190*rscale}
Nap4 padn gp4 s4 vss nmos_lvt l=20n nfin=120 delvtrand={dv_p4} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}
Nan4 padp gn4 s4 vss nmos_lvt l=20n nfin=120 delvtrand={dv_n4} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}
Nen4 s4 b4 u4 vss nmos_lvt l=20n nfin=240 asej={120*fin_area} adej={240*fin_area} psej={120*fin_perimeter} pdej={240*fin_perimeter}
Ntl4 u4 vbs vss vss nmos_lvt l=20n nfin=120 asej={120*fin_area} adej={60*fin_area} psej={120*fin_perimeter} pdej={60*fin_perimeter}

* slice 5: 134 fins, about 1.26 mA
Ccp5 inp gp5 {77.2f*cscale}
Ccn5 inn gn5 {77.2f*cscale}
Rbp5 gp5 vdd {1065*rscale}
Rbn5 gn5 vdd {1065*rscale}
Nap5 padn gp5 s5 vss nmos_lvt l=20n nfin=134 delvtrand={dv_p5} asej={134*fin_area} adej={134*fin_area} psej={134*fin_perimeter} pdej={134*fin_perimeter}
Nan5 padp gn5 s5 vss nmos_lvt l=20n nfin=134 delvtrand={dv_n5} asej={134*fin_area} adej={134*fin_area} psej={134*fin_perimeter} pdej={134*fin_perimeter}
Nen5 s5 b5 u5 vss nmos_lvt l=20n nfin=268 asej={134*fin_area} adej={268*fin_area} psej={134*fin_perimeter} pdej={268*fin_perimeter}
Ntl5 u5 vbs vss vss nmos_lvt l=20n nfin=134 asej={134*fin_area} adej={67*fin_area} psej={134*fin_perimeter} pdej={67*fin_perimeter}

* slice 6: 156 fins, about 1.47 mA
Ccp6 inp gp6 {89.9f*cscale}
Ccn6 inn gn6 {89.9f*cscale}
Rbp6 gp6 vdd {915*rscale}
Rbn6 gn6 vdd {915*rscale}
Nap6 padn gp6 s6 vss nmos_lvt l=20n nfin=156 delvtrand={dv_p6} asej={156*fin_area} adej={156*fin_area} psej={156*fin_perimeter} pdej={156*fin_perimeter}
Nan6 padp gn6 s6 vss nmos_lvt l=20n nfin=156 delvtrand={dv_n6} asej={156*fin_area} adej={156*fin_area} psej={156*fin_perimeter} pdej={156*fin_perimeter}
Nen6 s6 b6 u6 vss nmos_lvt l=20n nfin=312 asej={156*fin_area} adej={312*fin_area} psej={156*fin_perimeter} pdej={312*fin_perimeter}
Ntl6 u6 vbs vss vss nmos_lvt l=20n nfin=156 asej={156*fin_area} adej={78*fin_area} psej={156*fin_perimeter} pdej={78*fin_perimeter}

* contacts and local interconnect
Cc_sbase sbase vss {152*contact_ground*wire}
Cc_padn padn vss {832*contact_ground*wire}
Cc_padp padp vss {832*contact_ground*wire}
Cc_s0 s0 vss {332*contact_ground*wire}
Cc_s1 s1 vss {364*contact_ground*wire}
Cc_s2 s2 vss {400*contact_ground*wire}
Cc_s3 s3 vss {440*contact_ground*wire}
Cc_s4 s4 vss {480*contact_ground*wire}
Cc_s5 s5 vss {536*contact_ground*wire}
Cc_s6 s6 vss {624*contact_ground*wire}
Cc_gpbase gpbase vss {38*gate_ground*wire}
Cc_gnbase gnbase vss {38*gate_ground*wire}
Cc_vbs vbs vss {(20*contact_ground+852*gate_ground)*wire}
Cc_gp0 gp0 vss {83*gate_ground*wire}
Cc_gn0 gn0 vss {83*gate_ground*wire}
Cc_b0 b0 vss {166*gate_ground*wire}
Cc_gp1 gp1 vss {91*gate_ground*wire}
Cc_gn1 gn1 vss {91*gate_ground*wire}
Cc_b1 b1 vss {182*gate_ground*wire}
Cc_gp2 gp2 vss {100*gate_ground*wire}
Cc_gn2 gn2 vss {100*gate_ground*wire}
Cc_b2 b2 vss {200*gate_ground*wire}
Cc_gp3 gp3 vss {110*gate_ground*wire}
Cc_gn3 gn3 vss {110*gate_ground*wire}
Cc_b3 b3 vss {220*gate_ground*wire}
Cc_gp4 gp4 vss {120*gate_ground*wire}
Cc_gn4 gn4 vss {120*gate_ground*wire}
Cc_b4 b4 vss {240*gate_ground*wire}
Cc_gp5 gp5 vss {134*gate_ground*wire}
Cc_gn5 gn5 vss {134*gate_ground*wire}
Cc_b5 b5 vss {268*gate_ground*wire}
Cc_gp6 gp6 vss {156*gate_ground*wire}
Cc_gn6 gn6 vss {156*gate_ground*wire}
Cc_b6 b6 vss {312*gate_ground*wire}
Ccd_apbase padn gpbase {38*contact_gate*wire}
Ccd_anbase padp gnbase {38*contact_gate*wire}
Ccd_enbase sbase vdd {76*contact_gate*wire}
Ccd_ap0 padn gp0 {83*contact_gate*wire}
Ccd_an0 padp gn0 {83*contact_gate*wire}
Ccd_en0 s0 b0 {166*contact_gate*wire}
Ccd_ap1 padn gp1 {91*contact_gate*wire}
Ccd_an1 padp gn1 {91*contact_gate*wire}
Ccd_en1 s1 b1 {182*contact_gate*wire}
Ccd_ap2 padn gp2 {100*contact_gate*wire}
Ccd_an2 padp gn2 {100*contact_gate*wire}
Ccd_en2 s2 b2 {200*contact_gate*wire}
Ccd_ap3 padn gp3 {110*contact_gate*wire}
Ccd_an3 padp gn3 {110*contact_gate*wire}
Ccd_en3 s3 b3 {220*contact_gate*wire}
Ccd_ap4 padn gp4 {120*contact_gate*wire}
Ccd_an4 padp gn4 {120*contact_gate*wire}
Ccd_en4 s4 b4 {240*contact_gate*wire}
Ccd_ap5 padn gp5 {134*contact_gate*wire}
Ccd_an5 padp gn5 {134*contact_gate*wire}
Ccd_en5 s5 b5 {268*contact_gate*wire}
Ccd_ap6 padn gp6 {156*contact_gate*wire}
Ccd_an6 padp gn6 {156*contact_gate*wire}
Ccd_en6 s6 b6 {312*contact_gate*wire}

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
