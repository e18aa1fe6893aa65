* boost_cc: capacitive-coupled current amplifier, seven thermometer slices and a base slice
.subckt boost_cc inp inn b0 b1 b2 b3 b4 b5 b6 padp padn vbn vdd vss dv_pbase=0 dv_nbase=0 dv_p0=0 dv_n0=0 dv_p1=0 dv_n1=0 dv_p2=0 dv_n2=0 dv_p3=0 dv_n3=0 dv_p4=0 dv_n4=0 dv_p5=0 dv_n5=0 dv_p6=0 dv_n6=0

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
Napbase padn gpbase sbase vss nmos_lvt l=20n nfin=10 delvtrand={dv_pbase}
Nanbase padp gnbase sbase vss nmos_lvt l=20n nfin=10 delvtrand={dv_nbase}
* twice the tail width keeps the enable drop near 40 mV
Nenbase sbase vdd ubase vss nmos_lvt l=20n nfin=20
Ntlbase ubase vbn vss vss nmos_lvt l=20n nfin=10

* slice 0: 57 fins, about 0.51 mA
Ccp0 inp gp0 {19.9f*cscale}
Ccn0 inn gn0 {19.9f*cscale}
Rbp0 gp0 vdd {3759*rscale}
Rbn0 gn0 vdd {3759*rscale}
Nap0 padn gp0 s0 vss nmos_lvt l=20n nfin=57 delvtrand={dv_p0}
Nan0 padp gn0 s0 vss nmos_lvt l=20n nfin=57 delvtrand={dv_n0}
Nen0 s0 b0 u0 vss nmos_lvt l=20n nfin=114
Ntl0 u0 vbn vss vss nmos_lvt l=20n nfin=57

* slice 1: 62 fins, about 0.56 mA
Ccp1 inp gp1 {21.7f*cscale}
Ccn1 inn gn1 {21.7f*cscale}
Rbp1 gp1 vdd {3456*rscale}
Rbn1 gn1 vdd {3456*rscale}
Nap1 padn gp1 s1 vss nmos_lvt l=20n nfin=62 delvtrand={dv_p1}
Nan1 padp gn1 s1 vss nmos_lvt l=20n nfin=62 delvtrand={dv_n1}
Nen1 s1 b1 u1 vss nmos_lvt l=20n nfin=124
Ntl1 u1 vbn vss vss nmos_lvt l=20n nfin=62

* slice 2: 68 fins, about 0.61 mA
Ccp2 inp gp2 {23.8f*cscale}
Ccn2 inn gn2 {23.8f*cscale}
Rbp2 gp2 vdd {3151*rscale}
Rbn2 gn2 vdd {3151*rscale}
Nap2 padn gp2 s2 vss nmos_lvt l=20n nfin=68 delvtrand={dv_p2}
Nan2 padp gn2 s2 vss nmos_lvt l=20n nfin=68 delvtrand={dv_n2}
Nen2 s2 b2 u2 vss nmos_lvt l=20n nfin=136
Ntl2 u2 vbn vss vss nmos_lvt l=20n nfin=68

* slice 3: 76 fins, about 0.68 mA
Ccp3 inp gp3 {26.6f*cscale}
Ccn3 inn gn3 {26.6f*cscale}
Rbp3 gp3 vdd {2820*rscale}
Rbn3 gn3 vdd {2820*rscale}
Nap3 padn gp3 s3 vss nmos_lvt l=20n nfin=76 delvtrand={dv_p3}
Nan3 padp gn3 s3 vss nmos_lvt l=20n nfin=76 delvtrand={dv_n3}
Nen3 s3 b3 u3 vss nmos_lvt l=20n nfin=152
Ntl3 u3 vbn vss vss nmos_lvt l=20n nfin=76

* slice 4: 85 fins, about 0.77 mA
Ccp4 inp gp4 {29.7f*cscale}
Ccn4 inn gn4 {29.7f*cscale}
Rbp4 gp4 vdd {2521*rscale}
Rbn4 gn4 vdd {2521*rscale}
Nap4 padn gp4 s4 vss nmos_lvt l=20n nfin=85 delvtrand={dv_p4}
Nan4 padp gn4 s4 vss nmos_lvt l=20n nfin=85 delvtrand={dv_n4}
Nen4 s4 b4 u4 vss nmos_lvt l=20n nfin=170
Ntl4 u4 vbn vss vss nmos_lvt l=20n nfin=85

* slice 5: 99 fins, about 0.89 mA
Ccp5 inp gp5 {34.6f*cscale}
Ccn5 inn gn5 {34.6f*cscale}
Rbp5 gp5 vdd {2165*rscale}
Rbn5 gn5 vdd {2165*rscale}
Nap5 padn gp5 s5 vss nmos_lvt l=20n nfin=99 delvtrand={dv_p5}
Nan5 padp gn5 s5 vss nmos_lvt l=20n nfin=99 delvtrand={dv_n5}
Nen5 s5 b5 u5 vss nmos_lvt l=20n nfin=198
Ntl5 u5 vbn vss vss nmos_lvt l=20n nfin=99

* slice 6: 114 fins, about 1.03 mA
* 6% under the ss fit, because the driver's main current now falls about 2% from ss to ss_cold
* and the full slice put the top step there at 0.79 dB
Ccp6 inp gp6 {39.9f*cscale}
Ccn6 inn gn6 {39.9f*cscale}
Rbp6 gp6 vdd {1880*rscale}
Rbn6 gn6 vdd {1880*rscale}
Nap6 padn gp6 s6 vss nmos_lvt l=20n nfin=114 delvtrand={dv_p6}
Nan6 padp gn6 s6 vss nmos_lvt l=20n nfin=114 delvtrand={dv_n6}
Nen6 s6 b6 u6 vss nmos_lvt l=20n nfin=228
Ntl6 u6 vbn vss vss nmos_lvt l=20n nfin=114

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
