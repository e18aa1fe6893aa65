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
Xina sel ina tail vss nfet nfin=120 dvt={dv_ina}
Xinb sel inb tail vss nfet nfin=120 dvt={dv_inb}
Xref selb ref tail vss nfet nfin=120 dvt={dv_ref}

* tail
* 222 fins: 2.0 mA at 9 uA a unit
Xtail tail vbn vss vss nfet nfin=222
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

* wire
Cw_ina ina vss {1f*wire}
Cw_inb inb vss {1f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_selb selb vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_ref ref vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
.ends ckbuf_cml
