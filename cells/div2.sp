* div2: divide-by-two with synchronous reset release
.subckt div2 ck rstb q qb rsto vdd vss

* local clock complement
* 2 fins: drives the eight clocked gates of both flops
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2

* reset synchroniser
* The flop is cleared while rstb is low and takes rstb on the next rising ck.
* We assert it asynchronously because the previous stage stops this clock during reset.
* 1 fin: clear drives two NOR inputs only
Nrclr_p rclr rstb vdd vdd pmos_lvt l=20n nfin=1
Nrclr_n rclr rstb vss vss nmos_lvt l=20n nfin=1

* synchroniser master, open while ck low
* 1 fin everywhere: one gate of load, 80 ps to settle
Nsm_p1 sm_pu rstb vdd vdd pmos_lvt l=20n nfin=1
Nsm_p2 syncmasterb ck sm_pu vdd pmos_lvt l=20n nfin=1
Nsm_n2 syncmasterb ckb sm_pd vss nmos_lvt l=20n nfin=1
Nsm_n1 sm_pd rstb vss vss nmos_lvt l=20n nfin=1
Nsmk_p1 smk_pu syncmaster vdd vdd pmos_lvt l=20n nfin=1
Nsmk_p2 syncmasterb ckb smk_pu vdd pmos_lvt l=20n nfin=1
Nsmk_n2 syncmasterb ck smk_pd vss nmos_lvt l=20n nfin=1
Nsmk_n1 smk_pd syncmaster vss vss nmos_lvt l=20n nfin=1
Nsmo_p1 smo_pu syncmasterb vdd vdd pmos_lvt l=20n nfin=1
Nsmo_p2 syncmaster rclr smo_pu vdd pmos_lvt l=20n nfin=1
Nsmo_n1 syncmaster syncmasterb vss vss nmos_lvt l=20n nfin=1
Nsmo_n2 syncmaster rclr vss vss nmos_lvt l=20n nfin=1

* synchroniser slave, open while ck high
Nss_p1 ss_pu syncmaster vdd vdd pmos_lvt l=20n nfin=1
Nss_p2 syncslaveb ckb ss_pu vdd pmos_lvt l=20n nfin=1
Nss_n2 syncslaveb ck ss_pd vss nmos_lvt l=20n nfin=1
Nss_n1 ss_pd syncmaster vss vss nmos_lvt l=20n nfin=1
Nssk_p1 ssk_pu syncslave vdd vdd pmos_lvt l=20n nfin=1
Nssk_p2 syncslaveb ck ssk_pu vdd pmos_lvt l=20n nfin=1
Nssk_n2 syncslaveb ckb ssk_pd vss nmos_lvt l=20n nfin=1
Nssk_n1 ssk_pd syncslave vss vss nmos_lvt l=20n nfin=1
Nsso_p1 sso_pu syncslaveb vdd vdd pmos_lvt l=20n nfin=1
Nsso_p2 syncslave rclr sso_pu vdd pmos_lvt l=20n nfin=1
Nsso_n1 syncslave syncslaveb vss vss nmos_lvt l=20n nfin=1
Nsso_n2 syncslave rclr vss vss nmos_lvt l=20n nfin=1

* divider clear and reset out
* 1 fin: two NOR inputs and the next stage's rstb
Nclr_p clr syncslave vdd vdd pmos_lvt l=20n nfin=1
Nclr_n clr syncslave vss vss nmos_lvt l=20n nfin=1
Nrsto_p rsto clr vdd vdd pmos_lvt l=20n nfin=1
Nrsto_n rsto clr vss vss nmos_lvt l=20n nfin=1

* divider master, open while ck low, fed from qb
* 2 fins on the toggle path: it has half a 6.25 GHz cycle at ss_cold
Nm_p1 m_pu qb vdd vdd pmos_lvt l=20n nfin=2
Nm_p2 masterb ck m_pu vdd pmos_lvt l=20n nfin=2
Nm_n2 masterb ckb m_pd vss nmos_lvt l=20n nfin=2
Nm_n1 m_pd qb vss vss nmos_lvt l=20n nfin=2
* 1 fin: keeper only holds the node
Nmk_p1 mk_pu master vdd vdd pmos_lvt l=20n nfin=1
Nmk_p2 masterb ckb mk_pu vdd pmos_lvt l=20n nfin=1
Nmk_n2 masterb ck mk_pd vss nmos_lvt l=20n nfin=1
Nmk_n1 mk_pd master vss vss nmos_lvt l=20n nfin=1
* 2 fins: NOR stack of two
Nmo_p1 mo_pu masterb vdd vdd pmos_lvt l=20n nfin=2
Nmo_p2 master clr mo_pu vdd pmos_lvt l=20n nfin=2
Nmo_n1 master masterb vss vss nmos_lvt l=20n nfin=1
Nmo_n2 master clr vss vss nmos_lvt l=20n nfin=1

* divider slave, open while ck high
* 2 fins and 1-fin keeper, as in the master
Ns_p1 s_pu master vdd vdd pmos_lvt l=20n nfin=2
Ns_p2 slaveb ckb s_pu vdd pmos_lvt l=20n nfin=2
Ns_n2 slaveb ck s_pd vss nmos_lvt l=20n nfin=2
Ns_n1 s_pd master vss vss nmos_lvt l=20n nfin=2
Nsk_p1 sk_pu slave vdd vdd pmos_lvt l=20n nfin=1
Nsk_p2 slaveb ck sk_pu vdd pmos_lvt l=20n nfin=1
Nsk_n2 slaveb ckb sk_pd vss nmos_lvt l=20n nfin=1
Nsk_n1 sk_pd slave vss vss nmos_lvt l=20n nfin=1
* 3 fins: the slave NOR pull-up is a stack of two and sets the q rise
Nso_p1 so_pu slaveb vdd vdd pmos_lvt l=20n nfin=3
Nso_p2 slave clr so_pu vdd pmos_lvt l=20n nfin=3
Nso_n1 slave slaveb vss vss nmos_lvt l=20n nfin=1
Nso_n2 slave clr vss vss nmos_lvt l=20n nfin=1

* outputs
* 3 fins: qb feeds the master, the port and the 8-fin q driver
Nqb_p qb slave vdd vdd pmos_lvt l=20n nfin=3
Nqb_n qb slave vss vss nmos_lvt l=20n nfin=3
* 8 fins: q clocks the next divider, up to eight ser2 and the logic's flops (about 10 fF)
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=8
Nq_n q qb vss vss nmos_lvt l=20n nfin=8

* wire load
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_rstb rstb vss {0.15f*wire}
Cw_rclr rclr vss {0.15f*wire}
Cw_sm_pu sm_pu vss {0.15f*wire}
Cw_sm_pd sm_pd vss {0.15f*wire}
Cw_smk_pu smk_pu vss {0.15f*wire}
Cw_smk_pd smk_pd vss {0.15f*wire}
Cw_smo_pu smo_pu vss {0.15f*wire}
Cw_syncmasterb syncmasterb vss {0.15f*wire}
Cw_syncmaster syncmaster vss {0.15f*wire}
Cw_ss_pu ss_pu vss {0.15f*wire}
Cw_ss_pd ss_pd vss {0.15f*wire}
Cw_ssk_pu ssk_pu vss {0.15f*wire}
Cw_ssk_pd ssk_pd vss {0.15f*wire}
Cw_sso_pu sso_pu vss {0.15f*wire}
Cw_syncslaveb syncslaveb vss {0.15f*wire}
Cw_syncslave syncslave vss {0.15f*wire}
Cw_clr clr vss {0.15f*wire}
Cw_rsto rsto vss {0.15f*wire}
Cw_m_pu m_pu vss {0.15f*wire}
Cw_m_pd m_pd vss {0.15f*wire}
Cw_mk_pu mk_pu vss {0.15f*wire}
Cw_mk_pd mk_pd vss {0.15f*wire}
Cw_mo_pu mo_pu vss {0.15f*wire}
Cw_masterb masterb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_s_pu s_pu vss {0.15f*wire}
Cw_s_pd s_pd vss {0.15f*wire}
Cw_sk_pu sk_pu vss {0.15f*wire}
Cw_sk_pd sk_pd vss {0.15f*wire}
Cw_so_pu so_pu vss {0.15f*wire}
Cw_slaveb slaveb vss {0.15f*wire}
Cw_slave slave vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends div2
