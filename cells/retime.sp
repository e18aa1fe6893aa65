* retime: rising-edge flip-flop with matched true and complement outputs
.subckt retime d ck q qb vdd vss

* local clock complement
* 2 fins: six clocked gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2

* master, open while ck low
* 1 fin: one gate of load and 80 ps to settle
Nm_p1 m_pu d vdd vdd pmos_lvt l=20n nfin=1
Nm_p2 masterb ck m_pu vdd pmos_lvt l=20n nfin=1
Nm_n2 masterb ckb m_pd vss nmos_lvt l=20n nfin=1
Nm_n1 m_pd d vss vss nmos_lvt l=20n nfin=1
Nmi_p master masterb vdd vdd pmos_lvt l=20n nfin=1
Nmi_n master masterb vss vss nmos_lvt l=20n nfin=1
Nmk_p1 mk_pu master vdd vdd pmos_lvt l=20n nfin=1
Nmk_p2 masterb ckb mk_pu vdd pmos_lvt l=20n nfin=1
Nmk_n2 masterb ck mk_pd vss nmos_lvt l=20n nfin=1
Nmk_n1 mk_pd master vss vss nmos_lvt l=20n nfin=1

* slave, both rails taken on the rising edge
* Each rail is loaded from its own master node so that slave and slaveb switch on
* the same clock edge, which keeps q and qb matched for the CML switch pair.
* 2-fin NMOS stacks set clock-to-q. The PMOS stacks have 4 fins because they open one
* inverter later (on ckb), and the extra drive brings the q and qb crossings within about 2 ps.
Nst_p1 st_pu masterb vdd vdd pmos_lvt l=20n nfin=4
Nst_p2 slave ckb st_pu vdd pmos_lvt l=20n nfin=4
Nst_n2 slave ck st_pd vss nmos_lvt l=20n nfin=2
Nst_n1 st_pd masterb vss vss nmos_lvt l=20n nfin=2
Nsc_p1 sc_pu master vdd vdd pmos_lvt l=20n nfin=4
Nsc_p2 slaveb ckb sc_pu vdd pmos_lvt l=20n nfin=4
Nsc_n2 slaveb ck sc_pd vss nmos_lvt l=20n nfin=2
Nsc_n1 sc_pd master vss vss nmos_lvt l=20n nfin=2

* slave keepers, active while ck low
* 1 fin: hold only
Nkt_p1 kt_pu slaveb vdd vdd pmos_lvt l=20n nfin=1
Nkt_p2 slave ck kt_pu vdd pmos_lvt l=20n nfin=1
Nkt_n2 slave ckb kt_pd vss nmos_lvt l=20n nfin=1
Nkt_n1 kt_pd slaveb vss vss nmos_lvt l=20n nfin=1
Nkc_p1 kc_pu slave vdd vdd pmos_lvt l=20n nfin=1
Nkc_p2 slaveb ck kc_pu vdd pmos_lvt l=20n nfin=1
Nkc_n2 slaveb ckb kc_pd vss nmos_lvt l=20n nfin=1
Nkc_n1 kc_pd slave vss vss nmos_lvt l=20n nfin=1

* outputs
* 4 fins: about 5 fF of mux switch gate and wire on each output
Nq_p q slaveb vdd vdd pmos_lvt l=20n nfin=4
Nq_n q slaveb vss vss nmos_lvt l=20n nfin=4
Nqb_p qb slave vdd vdd pmos_lvt l=20n nfin=4
Nqb_n qb slave vss vss nmos_lvt l=20n nfin=4

* wire load
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_m_pu m_pu vss {0.15f*wire}
Cw_m_pd m_pd vss {0.15f*wire}
Cw_masterb masterb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mk_pu mk_pu vss {0.15f*wire}
Cw_mk_pd mk_pd vss {0.15f*wire}
Cw_st_pu st_pu vss {0.15f*wire}
Cw_st_pd st_pd vss {0.15f*wire}
Cw_sc_pu sc_pu vss {0.15f*wire}
Cw_sc_pd sc_pd vss {0.15f*wire}
Cw_slave slave vss {0.15f*wire}
Cw_slaveb slaveb vss {0.15f*wire}
Cw_kt_pu kt_pu vss {0.15f*wire}
Cw_kt_pd kt_pd vss {0.15f*wire}
Cw_kc_pu kc_pu vss {0.15f*wire}
Cw_kc_pd kc_pd vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends retime
