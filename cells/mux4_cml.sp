* mux4_cml: 4:1 CML mux with one shared tail
.subckt mux4_cml l0 l0b l1 l1b l2 l2b l3 l3b s0 s1 s2 s3 outp outn vbn vdd vss
+ dv_s0=0 dv_s1=0 dv_s2=0 dv_s3=0
+ dv_l0=0 dv_l0b=0 dv_l1=0 dv_l1b=0 dv_l2=0 dv_l2b=0 dv_l3=0 dv_l3b=0
.include parasitics.inc

* loads
* 125 ohm: 0.25 V each side at 2 mA
Routp vdd outp {125*rscale}
Routn vdd outn {125*rscale}

* data switches
* 160 fins: four drains of 240 put about 57 fF of junction and contact on each output, and the
* output then reached only 0.2 V of its 0.25 V in a bit at ss. With select and data gates at vdd
* the smaller stack leaves the tail node near 0.12 V at ss, where the tail still holds its current.
* Each data gate is about 15 fF, and its driver must hold it near vdd while
* the branch turns on. A gate that sags lowers the tail node with it.
Nl0 outn l0 mid0 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l0} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl0b outp l0b mid0 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l0b} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl1 outn l1 mid1 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l1} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl1b outp l1b mid1 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l1b} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl2 outn l2 mid2 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l2} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl2b outp l2b mid2 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l2b} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl3 outn l3 mid3 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l3} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}
Nl3b outp l3b mid3 vss nmos_lvt l=20n nfin=160 delvtrand={dv_l3b} asej={160*fin_area} adej={160*fin_area} psej={160*fin_perimeter} pdej={160*fin_perimeter}

* select switches
* 200 fins: same stack, and the off gates sit 0.45 V below vdd. Fewer fins also speed the
* select edge, which sets how far pair offsets move the handovers.
Ns0 mid0 s0 tail vss nmos_lvt l=20n nfin=200 delvtrand={dv_s0} asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter}
Ns1 mid1 s1 tail vss nmos_lvt l=20n nfin=200 delvtrand={dv_s1} asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter}
Ns2 mid2 s2 tail vss nmos_lvt l=20n nfin=200 delvtrand={dv_s2} asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter}
Ns3 mid3 s3 tail vss nmos_lvt l=20n nfin=200 delvtrand={dv_s3} asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter}

* tail
* 222 fins: 2.0 mA at 9 uA a unit
Ntail tail vbn vss vss nmos_lvt l=20n nfin=222 asej={222*fin_area} adej={222*fin_area} psej={222*fin_perimeter} pdej={222*fin_perimeter}

* contacts and local interconnect
Cc_mid0 mid0 vss {520*contact_ground*wire}
Cc_outn outn vss {640*contact_ground*wire}
Cc_outp outp vss {640*contact_ground*wire}
Cc_mid1 mid1 vss {520*contact_ground*wire}
Cc_mid2 mid2 vss {520*contact_ground*wire}
Cc_mid3 mid3 vss {520*contact_ground*wire}
Cc_tail tail vss {1022*contact_ground*wire}
Cc_l0 l0 vss {160*gate_ground*wire}
Cc_l0b l0b vss {160*gate_ground*wire}
Cc_l1 l1 vss {160*gate_ground*wire}
Cc_l1b l1b vss {160*gate_ground*wire}
Cc_l2 l2 vss {160*gate_ground*wire}
Cc_l2b l2b vss {160*gate_ground*wire}
Cc_l3 l3 vss {160*gate_ground*wire}
Cc_l3b l3b vss {160*gate_ground*wire}
Cc_s0 s0 vss {200*gate_ground*wire}
Cc_s1 s1 vss {200*gate_ground*wire}
Cc_s2 s2 vss {200*gate_ground*wire}
Cc_s3 s3 vss {200*gate_ground*wire}
Cc_vbn vbn vss {222*gate_ground*wire}
Ccd_l0 outn l0 {160*contact_gate*wire}
Ccd_l0b outp l0b {160*contact_gate*wire}
Ccd_l1 outn l1 {160*contact_gate*wire}
Ccd_l1b outp l1b {160*contact_gate*wire}
Ccd_l2 outn l2 {160*contact_gate*wire}
Ccd_l2b outp l2b {160*contact_gate*wire}
Ccd_l3 outn l3 {160*contact_gate*wire}
Ccd_l3b outp l3b {160*contact_gate*wire}
Ccd_s0 mid0 s0 {200*contact_gate*wire}
Ccd_s1 mid1 s1 {200*contact_gate*wire}
Ccd_s2 mid2 s2 {200*contact_gate*wire}
Ccd_s3 mid3 s3 {200*contact_gate*wire}
Ccd_tail tail vbn {222*contact_gate*wire}

* wire
Cw_l0 l0 vss {0.15f*wire}
Cw_l0b l0b vss {0.15f*wire}
Cw_l1 l1 vss {0.15f*wire}
Cw_l1b l1b vss {0.15f*wire}
Cw_l2 l2 vss {0.15f*wire}
Cw_l2b l2b vss {0.15f*wire}
Cw_l3 l3 vss {0.15f*wire}
Cw_l3b l3b vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_mid0 mid0 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
.ends mux4_cml
