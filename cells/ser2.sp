* ser2: 2:1 latch-mux serialiser
* Both inputs are sampled on the falling edge of ck. a goes out while ck is low,
* then b while ck is high.
.subckt ser2 a b ck q vdd vss

* local clock complement
* 2 fins: seven fins of clocked gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2

* a latch, clocked inverter open while ck high
* 1 fin on the latches: one gate of load and at least 80 ps to settle
Na_p1 a_pu a vdd vdd pmos_lvt l=20n nfin=1
Na_p2 alatchb ckb a_pu vdd pmos_lvt l=20n nfin=1
Na_n2 alatchb ck a_pd vss nmos_lvt l=20n nfin=1
Na_n1 a_pd a vss vss nmos_lvt l=20n nfin=1

* b latch, transmission gate open while ck high
* It does not invert, so b reaches the output through the same two inversions as a.
Nb_n b ck blatch vss nmos_lvt l=20n nfin=1
Nb_p b ckb blatch vdd pmos_lvt l=20n nfin=1

* b hold latch, clocked inverter open while ck low
Nh_p1 h_pu blatch vdd vdd pmos_lvt l=20n nfin=1
Nh_p2 bholdb ck h_pu vdd pmos_lvt l=20n nfin=1
Nh_n2 bholdb ckb h_pd vss nmos_lvt l=20n nfin=1
Nh_n1 h_pd blatch vss vss nmos_lvt l=20n nfin=1

* output mux, a while ck low and b while ck high
* 2 fins: the tristate stacks drive the next ser2 or retime input and its wire
Nsa_p1 sa_pu alatchb vdd vdd pmos_lvt l=20n nfin=2
Nsa_p2 q ck sa_pu vdd pmos_lvt l=20n nfin=2
Nsa_n2 q ckb sa_pd vss nmos_lvt l=20n nfin=2
Nsa_n1 sa_pd alatchb vss vss nmos_lvt l=20n nfin=2
Nsb_p1 sb_pu bholdb vdd vdd pmos_lvt l=20n nfin=2
Nsb_p2 q ckb sb_pu vdd pmos_lvt l=20n nfin=2
Nsb_n2 q ck sb_pd vss nmos_lvt l=20n nfin=2
Nsb_n1 sb_pd bholdb vss vss nmos_lvt l=20n nfin=2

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
