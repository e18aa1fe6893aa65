* retime: rising-edge flip-flop with matched true and complement outputs
.subckt retime d ck q qb vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: four TG gates, kept fast to shorten the ck/ckb overlap
Xckb_p ckb ck vdd vdd pfet nfin=2
Xckb_n ckb ck vss vss nfet nfin=2

* master, open while ck low
* 1 fin: the node has the whole low phase to settle
Xm_n d ckb master vss nfet nfin=1
Xm_p d ck master vdd pfet nfin=1

* both master rails, static while the slave reads them
* 2 fins: charges an output gate of 22 fins through its slave gate
Xmn_p mastern master vdd vdd pfet nfin=2
Xmn_n mastern master vss vss nfet nfin=2
* 3 fins: the slave kick on mastern passes through this inverter, and the extra drive keeps slaveqb in step with slaveq
Xmp_p masterp mastern vdd vdd pfet nfin=3
Xmp_n masterp mastern vss vss nfet nfin=3

* slave, open while ck high
* Both transmission gates open on the same edge from settled rails, so q and qb switch together.
* The output gates hold the state through the low phase.
* 2 fins: sets clock-to-q together with the output stage
Xst_n mastern ck slaveq vss nfet nfin=2
Xst_p mastern ckb slaveq vdd pfet nfin=2
Xsc_n masterp ck slaveqb vss nfet nfin=2
Xsc_p masterp ckb slaveqb vdd pfet nfin=2

* outputs
* About 11 fins for a 15 fF mux switch gate plus wire on each output.
* The slave gates rise later than they fall (the PMOS of each slave gate opens on ckb),
* so the NMOS gets 12 fins and the PMOS 10 to keep q and qb within 2 ps either way.
Xq_p q slaveq vdd vdd pfet nfin=10
Xq_n q slaveq vss vss nfet nfin=12
Xqb_p qb slaveqb vdd vdd pfet nfin=10
Xqb_n qb slaveqb vss vss nfet nfin=12

* wire load
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mastern mastern vss {0.15f*wire}
Cw_masterp masterp vss {0.15f*wire}
Cw_slaveq slaveq vss {0.15f*wire}
Cw_slaveqb slaveqb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends retime
