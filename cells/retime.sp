* retime: rising-edge flip-flop with matched true and complement outputs
.subckt retime d ck q qb vdd vss

* local clock complement
* 2 fins: four TG gates, kept fast to shorten the ck/ckb overlap
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2

* master, open while ck low
* 1 fin: the node has the whole low phase to settle
Nm_n d ckb master vss nmos_lvt l=20n nfin=1
Nm_p d ck master vdd pmos_lvt l=20n nfin=1

* both master rails, static while the slave reads them
* 2 fins: charges an output gate of 22 fins through its slave gate
Nmn_p mastern master vdd vdd pmos_lvt l=20n nfin=2
Nmn_n mastern master vss vss nmos_lvt l=20n nfin=2
* 3 fins: the slave kick on mastern passes through this inverter, and the extra drive keeps slaveqb in step with slaveq
Nmp_p masterp mastern vdd vdd pmos_lvt l=20n nfin=3
Nmp_n masterp mastern vss vss nmos_lvt l=20n nfin=3

* slave, open while ck high
* Both transmission gates open on the same edge from settled rails, so q and qb switch together.
* The output gates hold the state through the low phase.
* 2 fins: sets clock-to-q together with the output stage
Nst_n mastern ck slaveq vss nmos_lvt l=20n nfin=2
Nst_p mastern ckb slaveq vdd pmos_lvt l=20n nfin=2
Nsc_n masterp ck slaveqb vss nmos_lvt l=20n nfin=2
Nsc_p masterp ckb slaveqb vdd pmos_lvt l=20n nfin=2

* outputs
* About 11 fins for a 15 fF mux switch gate plus wire on each output.
* The slave gates rise later than they fall (the PMOS of each slave gate opens on ckb),
* so the NMOS gets 12 fins and the PMOS 10 to keep q and qb within 2 ps either way.
Nq_p q slaveq vdd vdd pmos_lvt l=20n nfin=10
Nq_n q slaveq vss vss nmos_lvt l=20n nfin=12
Nqb_p qb slaveqb vdd vdd pmos_lvt l=20n nfin=10
Nqb_n qb slaveqb vss vss nmos_lvt l=20n nfin=12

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
