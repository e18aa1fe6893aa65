* div2: divide-by-two with synchronous reset release
.subckt div2 ck rstb q qb rsto vdd vss

* local clock complement
* 2 fins: eight fins of clocked gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2

* reset synchroniser master, transmission gate open while ck low
* 1 fin everywhere in the synchroniser: one gate of load, 80 ps to settle
Nsm_n rstb ckb syncmaster vss nmos_lvt l=20n nfin=1
Nsm_p rstb ck syncmaster vdd pmos_lvt l=20n nfin=1

* synchroniser slave, clocked NAND open while ck high
* rstb low pulls syncslaveb high whatever the clock does, because the previous stage
* stops this clock during reset.
Nss_p1 ss_pu syncmaster vdd vdd pmos_lvt l=20n nfin=1
Nss_p2 syncslaveb ckb ss_pu vdd pmos_lvt l=20n nfin=1
Nss_pr syncslaveb rstb vdd vdd pmos_lvt l=20n nfin=1
Nss_n3 syncslaveb ck ss_pd1 vss nmos_lvt l=20n nfin=1
Nss_n2 ss_pd1 syncmaster ss_pd2 vss nmos_lvt l=20n nfin=1
Nss_n1 ss_pd2 rstb vss vss nmos_lvt l=20n nfin=1

* reset out
* 1 fin: two gates in this cell and the next stage's rstb
Nrsto_p rsto syncslaveb vdd vdd pmos_lvt l=20n nfin=1
Nrsto_n rsto syncslaveb vss vss nmos_lvt l=20n nfin=1

* divider master, clocked NAND of qb and rsto open while ck low
* rsto low holds master high, so the slave stays low for the rest of the release cycle
* and the first toggle comes on the second rising ck after rstb.
* 2 fins on the toggle path: it has half a 6.25 GHz cycle at ss_cold
Nm_p1 m_pu qb vdd vdd pmos_lvt l=20n nfin=2
Nm_p2 master ck m_pu vdd pmos_lvt l=20n nfin=2
Nm_n3 master ckb m_pd1 vss nmos_lvt l=20n nfin=2
Nm_n2 m_pd1 qb m_pd2 vss nmos_lvt l=20n nfin=2
Nm_n1 m_pd2 rsto vss vss nmos_lvt l=20n nfin=2
* 1 fin: clear only
Nm_pr master rsto vdd vdd pmos_lvt l=20n nfin=1

* divider slave, clocked NOR of master and syncslaveb open while ck high
* 3 fins: the pull-up is a stack of three and sets the q rise
Ns_p1 s_pu1 syncslaveb vdd vdd pmos_lvt l=20n nfin=3
Ns_p2 s_pu2 master s_pu1 vdd pmos_lvt l=20n nfin=3
Ns_p3 slave ckb s_pu2 vdd pmos_lvt l=20n nfin=3
* 2 fins: stack of two against one gate of load
Ns_n2 slave ck s_pd vss nmos_lvt l=20n nfin=2
Ns_n1 s_pd master vss vss nmos_lvt l=20n nfin=2
* 1 fin: clear only
Ns_nr slave syncslaveb vss vss nmos_lvt l=20n nfin=1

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
Cw_syncmaster syncmaster vss {0.15f*wire}
Cw_ss_pu ss_pu vss {0.15f*wire}
Cw_ss_pd1 ss_pd1 vss {0.15f*wire}
Cw_ss_pd2 ss_pd2 vss {0.15f*wire}
Cw_syncslaveb syncslaveb vss {0.15f*wire}
Cw_rsto rsto vss {0.15f*wire}
Cw_m_pu m_pu vss {0.15f*wire}
Cw_m_pd1 m_pd1 vss {0.15f*wire}
Cw_m_pd2 m_pd2 vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_s_pu1 s_pu1 vss {0.15f*wire}
Cw_s_pu2 s_pu2 vss {0.15f*wire}
Cw_s_pd s_pd vss {0.15f*wire}
Cw_slave slave vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends div2
