* ser2: 2:1 latch-mux serialiser
* Both inputs are sampled on the falling edge of ck. a goes out while ck is low,
* then b while ck is high.
.subckt ser2 a b ck q vdd vss

* local clock complement
* 2 fins: eight clocked gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2

* a latch, open while ck high
* 1 fin on all latches: one gate of load and at least 80 ps to settle
Na_p1 a_pu a vdd vdd pmos_lvt l=20n nfin=1
Na_p2 alatchb ckb a_pu vdd pmos_lvt l=20n nfin=1
Na_n2 alatchb ck a_pd vss nmos_lvt l=20n nfin=1
Na_n1 a_pd a vss vss nmos_lvt l=20n nfin=1
Nai_p alatch alatchb vdd vdd pmos_lvt l=20n nfin=1
Nai_n alatch alatchb vss vss nmos_lvt l=20n nfin=1
Nak_p1 ak_pu alatch vdd vdd pmos_lvt l=20n nfin=1
Nak_p2 alatchb ck ak_pu vdd pmos_lvt l=20n nfin=1
Nak_n2 alatchb ckb ak_pd vss nmos_lvt l=20n nfin=1
Nak_n1 ak_pd alatch vss vss nmos_lvt l=20n nfin=1

* b latch, open while ck high
Nb_p1 b_pu b vdd vdd pmos_lvt l=20n nfin=1
Nb_p2 blatchb ckb b_pu vdd pmos_lvt l=20n nfin=1
Nb_n2 blatchb ck b_pd vss nmos_lvt l=20n nfin=1
Nb_n1 b_pd b vss vss nmos_lvt l=20n nfin=1
Nbi_p blatch blatchb vdd vdd pmos_lvt l=20n nfin=1
Nbi_n blatch blatchb vss vss nmos_lvt l=20n nfin=1
Nbk_p1 bk_pu blatch vdd vdd pmos_lvt l=20n nfin=1
Nbk_p2 blatchb ck bk_pu vdd pmos_lvt l=20n nfin=1
Nbk_n2 blatchb ckb bk_pd vss nmos_lvt l=20n nfin=1
Nbk_n1 bk_pd blatch vss vss nmos_lvt l=20n nfin=1

* b hold latch, open while ck low
Nh_p1 h_pu blatch vdd vdd pmos_lvt l=20n nfin=1
Nh_p2 bholdb ck h_pu vdd pmos_lvt l=20n nfin=1
Nh_n2 bholdb ckb h_pd vss nmos_lvt l=20n nfin=1
Nh_n1 h_pd blatch vss vss nmos_lvt l=20n nfin=1
Nhi_p bhold bholdb vdd vdd pmos_lvt l=20n nfin=1
Nhi_n bhold bholdb vss vss nmos_lvt l=20n nfin=1
Nhk_p1 hk_pu bhold vdd vdd pmos_lvt l=20n nfin=1
Nhk_p2 bholdb ckb hk_pu vdd pmos_lvt l=20n nfin=1
Nhk_n2 bholdb ck hk_pd vss nmos_lvt l=20n nfin=1
Nhk_n1 hk_pd bhold vss vss nmos_lvt l=20n nfin=1

* mux, a while ck low and b while ck high
* 1 fin: drives the output inverter only, and keeps the clock load down
Nsa_p1 sa_pu alatch vdd vdd pmos_lvt l=20n nfin=1
Nsa_p2 muxb ck sa_pu vdd pmos_lvt l=20n nfin=1
Nsa_n2 muxb ckb sa_pd vss nmos_lvt l=20n nfin=1
Nsa_n1 sa_pd alatch vss vss nmos_lvt l=20n nfin=1
Nsb_p1 sb_pu bhold vdd vdd pmos_lvt l=20n nfin=1
Nsb_p2 muxb ckb sb_pu vdd pmos_lvt l=20n nfin=1
Nsb_n2 muxb ck sb_pd vss nmos_lvt l=20n nfin=1
Nsb_n1 sb_pd bhold vss vss nmos_lvt l=20n nfin=1

* output
* 2 fins: drives the next ser2 or retime input and its wire
Nq_p q muxb vdd vdd pmos_lvt l=20n nfin=2
Nq_n q muxb vss vss nmos_lvt l=20n nfin=2

* wire load
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_a_pu a_pu vss {0.15f*wire}
Cw_a_pd a_pd vss {0.15f*wire}
Cw_alatchb alatchb vss {0.15f*wire}
Cw_alatch alatch vss {0.15f*wire}
Cw_ak_pu ak_pu vss {0.15f*wire}
Cw_ak_pd ak_pd vss {0.15f*wire}
Cw_b_pu b_pu vss {0.15f*wire}
Cw_b_pd b_pd vss {0.15f*wire}
Cw_blatchb blatchb vss {0.15f*wire}
Cw_blatch blatch vss {0.15f*wire}
Cw_bk_pu bk_pu vss {0.15f*wire}
Cw_bk_pd bk_pd vss {0.15f*wire}
Cw_h_pu h_pu vss {0.15f*wire}
Cw_h_pd h_pd vss {0.15f*wire}
Cw_bholdb bholdb vss {0.15f*wire}
Cw_bhold bhold vss {0.15f*wire}
Cw_hk_pu hk_pu vss {0.15f*wire}
Cw_hk_pd hk_pd vss {0.15f*wire}
Cw_sa_pu sa_pu vss {0.15f*wire}
Cw_sa_pd sa_pd vss {0.15f*wire}
Cw_sb_pu sb_pu vss {0.15f*wire}
Cw_sb_pd sb_pd vss {0.15f*wire}
Cw_muxb muxb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ser2
