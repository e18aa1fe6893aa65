* retime: rising-edge flip-flop with matched true and complement outputs
.subckt retime d ck q qb vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: four TG gates, kept fast to shorten the ck/ckb overlap
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* master, open while ck low
* 1 fin: the node has the whole low phase to settle
Nm_n d ckb master vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nm_p d ck master vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* both master rails, static while the slave reads them
* 2 fins: charges an output gate of 22 fins through its slave gate
Nmn_p mastern master vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nmn_n mastern master vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
* 3 fins: the slave kick on mastern passes through this inverter, and the extra drive keeps slaveqb in step with slaveq
Nmp_p masterp mastern vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nmp_n masterp mastern vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}

* slave, open while ck high
* Both transmission gates open on the same edge from settled rails, so q and qb switch together.
* The output gates hold the state through the low phase.
* 2 fins: sets clock-to-q together with the output stage
Nst_n mastern ck slaveq vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nst_p mastern ckb slaveq vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nsc_n masterp ck slaveqb vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nsc_p masterp ckb slaveqb vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* outputs
* About 11 fins for a 15 fF mux switch gate plus wire on each output.
* The slave gates rise later than they fall (the PMOS of each slave gate opens on ckb),
* so the NMOS gets 12 fins and the PMOS 10 to keep q and qb within 2 ps either way.
Nq_p q slaveq vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nq_n q slaveq vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}
Nqb_p qb slaveqb vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nqb_n qb slaveqb vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}

* contacts and local interconnect
Cc_ckb ckb vss {(4*contact_ground+5*gate_ground)*wire}
Cc_master master vss {(2*contact_ground+4*gate_ground)*wire}
Cc_d d vss {2*contact_ground*wire}
Cc_mastern mastern vss {(8*contact_ground+6*gate_ground)*wire}
Cc_masterp masterp vss {10*contact_ground*wire}
Cc_slaveq slaveq vss {(4*contact_ground+22*gate_ground)*wire}
Cc_slaveqb slaveqb vss {(4*contact_ground+22*gate_ground)*wire}
Cc_q q vss {22*contact_ground*wire}
Cc_qb qb vss {22*contact_ground*wire}
Cc_ck ck vss {9*gate_ground*wire}
Ccd_ckb_p ckb ck {2*contact_gate*wire}
Ccd_ckb_n ckb ck {2*contact_gate*wire}
Ccd_m_n d ckb {1*contact_gate*wire}
Ccd_m_p d ck {1*contact_gate*wire}
Ccd_mn_p mastern master {2*contact_gate*wire}
Ccd_mn_n mastern master {2*contact_gate*wire}
Ccd_mp_p masterp mastern {3*contact_gate*wire}
Ccd_mp_n masterp mastern {3*contact_gate*wire}
Ccd_st_n mastern ck {2*contact_gate*wire}
Ccd_st_p mastern ckb {2*contact_gate*wire}
Ccd_sc_n masterp ck {2*contact_gate*wire}
Ccd_sc_p masterp ckb {2*contact_gate*wire}
Ccd_q_p q slaveq {10*contact_gate*wire}
Ccd_q_n q slaveq {12*contact_gate*wire}
Ccd_qb_p qb slaveqb {10*contact_gate*wire}
Ccd_qb_n qb slaveqb {12*contact_gate*wire}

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
