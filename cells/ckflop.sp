* ckflop: rising-edge flip-flop with one strong output and a short clock-to-q
.subckt ckflop d ck q vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: two TG gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* master, open while ck low
* 2 fins: it charges the 8-fin mastern gate within the setup left after the divider
Nm_n d ckb master vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nm_p d ck master vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* master rail, static while the slave reads it
* 4 fins: charges the 44-fin output gate through the slave gate
Nmn_p mastern master vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nmn_n mastern master vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* slave, open while ck high
* 4 fins: the slave gate sets most of the clock-to-q
Nst_n mastern ck slaveq vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nst_p mastern ckb slaveq vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* output
* 24 + 20 fins: as clk84 it drives four ser2 clock pins (about 80 fins of gate) and a phase
* net's route
Nq_p q slaveq vdd vdd pmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter}
Nq_n q slaveq vss vss nmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter}

* contacts and local interconnect
Cc_ckb ckb vss {(4*contact_ground+6*gate_ground)*wire}
Cc_master master vss {(4*contact_ground+8*gate_ground)*wire}
Cc_d d vss {4*contact_ground*wire}
Cc_mastern mastern vss {16*contact_ground*wire}
Cc_slaveq slaveq vss {(8*contact_ground+44*gate_ground)*wire}
Cc_q q vss {44*contact_ground*wire}
Cc_ck ck vss {10*gate_ground*wire}
Ccd_ckb_p ckb ck {2*contact_gate*wire}
Ccd_ckb_n ckb ck {2*contact_gate*wire}
Ccd_m_n d ckb {2*contact_gate*wire}
Ccd_m_p d ck {2*contact_gate*wire}
Ccd_mn_p mastern master {4*contact_gate*wire}
Ccd_mn_n mastern master {4*contact_gate*wire}
Ccd_st_n mastern ck {4*contact_gate*wire}
Ccd_st_p mastern ckb {4*contact_gate*wire}
Ccd_q_p q slaveq {20*contact_gate*wire}
Ccd_q_n q slaveq {24*contact_gate*wire}

* wire load
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mastern mastern vss {0.15f*wire}
Cw_slaveq slaveq vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ckflop
