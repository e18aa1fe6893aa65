* outflop: rising-edge flip-flop with matched outputs and a short clock-to-q, for the lane outputs
.subckt outflop d ck q qb vdd vss
.include parasitics.inc

* local clock complement
* 6 fins: the slave gates' PMOS sit on ckb, so its edge opens the slave
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}

* master, open while ck low
* 2 fins: charges the 12-fin mastern gate within the setup the 120 ps hops leave
Nm_n d ckb master vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nm_p d ck master vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* both master rails, static while the slave reads them
* 6 and 9 fins: they charge the 22-fin output gates through the slave gates, and masterp
* carries the slave kick on mastern as well, so it gets the wider inverter to keep q and qb together
Nmn_p mastern master vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nmn_n mastern master vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nmp_p masterp mastern vdd vdd pmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter}
Nmp_n masterp mastern vss vss nmos_lvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perimeter} pdej={9*fin_perimeter}

* slave, open while ck high
* 6 fins: the slave stage set most of a retime flop's clock-to-q, with 2 fins into 22 of gate
Nst_n mastern ck slaveq vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nst_p mastern ckb slaveq vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nsc_n masterp ck slaveqb vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Nsc_p masterp ckb slaveqb vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}

* outputs
* 12 + 10 fins as in the retime flop, which the lane model's inverters copy. 16 + 14 fins gained
* 1 to 2 ps at ss_cold with doubled wire loads, because the slave stage sets the delay.
Nq_p q slaveq vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nq_n q slaveq vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}
Nqb_p qb slaveqb vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter}
Nqb_n qb slaveqb vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}

* contacts and local interconnect
Cc_ckb ckb vss {(12*contact_ground+14*gate_ground)*wire}
Cc_master master vss {(4*contact_ground+12*gate_ground)*wire}
Cc_d d vss {4*contact_ground*wire}
Cc_mastern mastern vss {(24*contact_ground+18*gate_ground)*wire}
Cc_masterp masterp vss {30*contact_ground*wire}
Cc_slaveq slaveq vss {(12*contact_ground+22*gate_ground)*wire}
Cc_slaveqb slaveqb vss {(12*contact_ground+22*gate_ground)*wire}
Cc_q q vss {22*contact_ground*wire}
Cc_qb qb vss {22*contact_ground*wire}
Cc_ck ck vss {26*gate_ground*wire}
Ccd_ckb_p ckb ck {6*contact_gate*wire}
Ccd_ckb_n ckb ck {6*contact_gate*wire}
Ccd_m_n d ckb {2*contact_gate*wire}
Ccd_m_p d ck {2*contact_gate*wire}
Ccd_mn_p mastern master {6*contact_gate*wire}
Ccd_mn_n mastern master {6*contact_gate*wire}
Ccd_mp_p masterp mastern {9*contact_gate*wire}
Ccd_mp_n masterp mastern {9*contact_gate*wire}
Ccd_st_n mastern ck {6*contact_gate*wire}
Ccd_st_p mastern ckb {6*contact_gate*wire}
Ccd_sc_n masterp ck {6*contact_gate*wire}
Ccd_sc_p masterp ckb {6*contact_gate*wire}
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
.ends outflop
