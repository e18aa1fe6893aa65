* ser2: 2:1 latch-mux serialiser
* Both inputs are sampled on the falling edge of ck. a goes out while ck is low,
* then b while ck is high.
.subckt ser2 a b ck q vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: eight fins of clocked gates
Xckb_p ckb ck vdd vdd pfet nfin=2
Xckb_n ckb ck vss vss nfet nfin=2

* a latch, clocked inverter open while ck high
* 2 fins: at the 8:4 the a input arrives late in the high phase and must reach alatchb before ck falls
Xa_p1 a_pu a vdd vdd pfet nfin=2 dshared=1
Xa_p2 alatchb ckb a_pu vdd pfet nfin=2 sshared=1
Xa_n2 alatchb ck a_pd vss nfet nfin=2 sshared=1
Xa_n1 a_pd a vss vss nfet nfin=2 dshared=1

* b latch, transmission gate open while ck high
* It does not invert, so b reaches the output through the same two inversions as a.
* 1 fin on the b latches: one gate of load and at least 80 ps to settle
Xb_n b ck blatch vss nfet nfin=1
Xb_p b ckb blatch vdd pfet nfin=1

* b hold latch, clocked inverter open while ck low
Xh_p1 h_pu blatch vdd vdd pfet nfin=1 dshared=1
Xh_p2 bholdb ck h_pu vdd pfet nfin=1 sshared=1
Xh_n2 bholdb ckb h_pd vss nfet nfin=1 sshared=1
Xh_n1 h_pd blatch vss vss nfet nfin=1 dshared=1

* output mux, a while ck low and b while ck high
* 2 fins: the tristate stacks drive the next ser2 or buffer input and its wire
Xsa_p1 sa_pu alatchb vdd vdd pfet nfin=2 dshared=1
Xsa_p2 q ck sa_pu vdd pfet nfin=2 sshared=1
Xsa_n2 q ckb sa_pd vss nfet nfin=2 sshared=1
Xsa_n1 sa_pd alatchb vss vss nfet nfin=2 dshared=1
Xsb_p1 sb_pu bholdb vdd vdd pfet nfin=2 dshared=1
Xsb_p2 q ckb sb_pu vdd pfet nfin=2 sshared=1
Xsb_n2 q ck sb_pd vss nfet nfin=2 sshared=1
Xsb_n1 sb_pd bholdb vss vss nfet nfin=2 dshared=1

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
