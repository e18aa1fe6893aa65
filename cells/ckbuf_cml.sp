* ckbuf_cml: select buffer for one lane of the 4:1 mux
.subckt ckbuf_cml ina inb sel selb vbn vdd vss dv_ina=0 dv_inb=0 dv_ref=0
.include parasitics.inc

* loads
* 210 ohm: 0.45 V at 2.2 mA, which holds the unselected mux branches off. At 420 ohm and 1.1 mA the
* select edge slowed with the mux gates' junctions and contacts, and the handover error with pair
* offsets grew from 3.0 to 5.9 ps at ss.
Rsel vdd sel {210*rscale}
Rselb vdd selb {210*rscale}

* phase inputs against the reference
* 120 fins each: 17 uA a fin at full gate drive leaves the tail near 0.17 V
Nina sel ina tail vss nmos_lvt l=20n nfin=120 delvtrand={dv_ina} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}
Ninb sel inb tail vss nmos_lvt l=20n nfin=120 delvtrand={dv_inb} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}
Nref selb ref tail vss nmos_lvt l=20n nfin=120 delvtrand={dv_ref} asej={120*fin_area} adej={120*fin_area} psej={120*fin_perimeter} pdej={120*fin_perimeter}

* tail
* 222 fins: 2.0 mA at 9 uA a unit
Ntail tail vbn vss vss nmos_lvt l=20n nfin=222 asej={222*fin_area} adej={222*fin_area} psej={222*fin_perimeter} pdej={222*fin_perimeter}
* The tail node falls to a few mV while both phases are low. A tail
* capacitor cut the offset-driven handover error by about a tenth, so we keep it.
Ctail tail vss {80f*cscale}

* reference at vdd/3
* A handover is a rising phase in one buffer against the falling complement in
* the next, so any trip point shared by the four buffers leaves it centred.
* At vdd/2 the reference device offset moved the handover three times as much,
* so we set it low. It then steers only part of the tail current to selb.
Rtop vdd ref {20k*rscale}
Rbottom ref vss {10k*rscale}
Cref ref vss {50f*cscale}

* contacts and local interconnect
Cc_tail tail vss {582*contact_ground*wire}
Cc_sel sel vss {240*contact_ground*wire}
Cc_selb selb vss {120*contact_ground*wire}
Cc_ina ina vss {120*gate_ground*wire}
Cc_inb inb vss {120*gate_ground*wire}
Cc_ref ref vss {120*gate_ground*wire}
Cc_vbn vbn vss {222*gate_ground*wire}
Ccd_ina sel ina {120*contact_gate*wire}
Ccd_inb sel inb {120*contact_gate*wire}
Ccd_ref selb ref {120*contact_gate*wire}
Ccd_tail tail vbn {222*contact_gate*wire}

* wire
Cw_ina ina vss {1f*wire}
Cw_inb inb vss {1f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_selb selb vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_ref ref vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
.ends ckbuf_cml
