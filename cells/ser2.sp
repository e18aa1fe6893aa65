* ser2: 2:1 latch-mux serialiser
* Both inputs are sampled on the falling edge of ck. a goes out while ck is low,
* then b while ck is high.
.subckt ser2 a b ck q vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: eight fins of clocked gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* a latch, clocked inverter open while ck high
* 2 fins: at the 8:4 the a input arrives late in the high phase and must reach alatchb before ck falls
Na_p1 a_pu a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
Na_p2 alatchb ckb a_pu vdd pmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Na_n2 alatchb ck a_pd vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Na_n1 a_pd a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}

* b latch, transmission gate open while ck high
* It does not invert, so b reaches the output through the same two inversions as a.
* 1 fin on the b latches: one gate of load and at least 80 ps to settle
Nb_n b ck blatch vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nb_p b ckb blatch vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* b hold latch, clocked inverter open while ck low
Nh_p1 h_pu blatch vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Nh_p2 bholdb ck h_pu vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nh_n2 bholdb ckb h_pd vss nmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nh_n1 h_pd blatch vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}

* output mux, a while ck low and b while ck high
* 2 fins: the tristate stacks drive the next ser2 or retime input and its wire
Nsa_p1 sa_pu alatchb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
Nsa_p2 q ck sa_pu vdd pmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nsa_n2 q ckb sa_pd vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nsa_n1 sa_pd alatchb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
Nsb_p1 sb_pu bholdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
Nsb_p2 q ckb sb_pu vdd pmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nsb_n2 q ck sb_pd vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nsb_n1 sb_pd bholdb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}

* contacts and local interconnect
Cc_ckb ckb vss {(4*contact_ground+8*gate_ground)*wire}
Cc_alatchb alatchb vss {(4*contact_ground+4*gate_ground)*wire}
Cc_blatch blatch vss {(2*contact_ground+2*gate_ground)*wire}
Cc_b b vss {2*contact_ground*wire}
Cc_bholdb bholdb vss {(2*contact_ground+4*gate_ground)*wire}
Cc_q q vss {8*contact_ground*wire}
Cc_ck ck vss {12*gate_ground*wire}
Cc_a a vss {4*gate_ground*wire}
Ccd_ckb_p ckb ck {2*contact_gate*wire}
Ccd_ckb_n ckb ck {2*contact_gate*wire}
Ccd_a_p2 alatchb ckb {2*contact_gate*wire}
Ccd_a_n2 alatchb ck {2*contact_gate*wire}
Ccd_b_n b ck {1*contact_gate*wire}
Ccd_b_p b ckb {1*contact_gate*wire}
Ccd_h_p2 bholdb ck {1*contact_gate*wire}
Ccd_h_n2 bholdb ckb {1*contact_gate*wire}
Ccd_sa_p2 q ck {2*contact_gate*wire}
Ccd_sa_n2 q ckb {2*contact_gate*wire}
Ccd_sb_p2 q ckb {2*contact_gate*wire}
Ccd_sb_n2 q ck {2*contact_gate*wire}

* wire load
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_a_pu a_pu vss {0.15f*wire}
Cw_a_pd a_pd vss {0.15f*wire}
Cw_alatchb alatchb vss {0.15f*wire}
Cw_blatch blatch vss {0.15f*wire}
Cw_h_pu h_pu vss {0.15f*wire}
Cw_h_pd h_pd vss {0.15f*wire}
Cw_bholdb bholdb vss {0.15f*wire}
Cw_sa_pu sa_pu vss {0.15f*wire}
Cw_sa_pd sa_pd vss {0.15f*wire}
Cw_sb_pu sb_pu vss {0.15f*wire}
Cw_sb_pd sb_pd vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ser2
