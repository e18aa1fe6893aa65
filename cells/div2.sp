* div2: divide-by-two with synchronous reset release
.subckt div2 ck rstb q qb rsto vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: eight fins of clocked gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* reset synchroniser master, transmission gate open while ck low
* 1 fin everywhere in the synchroniser: one gate of load, 80 ps to settle
Nsm_n rstb ckb syncmaster vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nsm_p rstb ck syncmaster vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* synchroniser slave, clocked NAND open while ck high
* rstb low pulls syncslaveb high whatever the clock does, because the previous stage
* stops this clock during reset.
Nss_p1 ss_pu syncmaster vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Nss_p2 syncslaveb ckb ss_pu vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nss_pr syncslaveb rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nss_n3 syncslaveb ck ss_pd1 vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nss_n2 ss_pd1 syncmaster ss_pd2 vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nss_n1 ss_pd2 rstb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}

* reset out
* 3 fins, with a 2-fin slave stack: at 1 fin the release reached the master only after the
* next ck rise at ss with wire = 2, and the first toggle slipped one cycle
Nrsto_p rsto syncslaveb vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nrsto_n rsto syncslaveb vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}

* divider master, clocked NAND of qb and rsto open while ck low
* rsto low holds master high, so the slave stays low for the rest of the release cycle
* and the first toggle comes on the second rising ck after rstb.
* 2 fins on the toggle path: it has half a 6.25 GHz cycle at ss_cold
Nm_p1 m_pu qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
Nm_p2 master ck m_pu vdd pmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nm_n3 master ckb m_pd1 vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Nm_n2 m_pd1 qb m_pd2 vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nm_n1 m_pd2 rsto vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
* 1 fin: clear only
Nm_pr master rsto vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* divider slave, clocked NOR of master and syncslaveb open while ck high
* 4 fins: the pull-up is a stack of three and sets the q rise
Ns_p1 s_pu1 syncslaveb vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={2*fin_area} psej={4*fin_perimeter} pdej={2*fin_perimeter}
Ns_p2 s_pu2 master s_pu1 vdd pmos_lvt l=20n nfin=4 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ns_p3 slave ckb s_pu2 vdd pmos_lvt l=20n nfin=4 asej={2*fin_area} adej={4*fin_area} psej={2*fin_perimeter} pdej={4*fin_perimeter}
* 2 fins: stack of two against one gate of load
Ns_n2 slave ck s_pd vss nmos_lvt l=20n nfin=2 asej={1*fin_area} adej={2*fin_area} psej={1*fin_perimeter} pdej={2*fin_perimeter}
Ns_n1 s_pd master vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={1*fin_area} psej={2*fin_perimeter} pdej={1*fin_perimeter}
* 1 fin: clear only
Ns_nr slave syncslaveb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* outputs
* 4 fins PMOS, 6 NMOS: qb feeds the master, the port and the 32-fin q driver, and its fall sets the q rise
Nqb_p qb slave vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nqb_n qb slave vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
* 20 fins PMOS, 12 NMOS: q clocks the next divider, up to eight ser2 and the logic's flops (about 14 fF)
* The PMOS is the larger so that q rises early and falls late. On clk3g125 the rise starts the
* 16:8 data through the next divider and the fall is the 8:4 sampling edge, so the skew adds setup.
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter}
Nq_n q qb vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}

* contacts and local interconnect
Cc_ckb ckb vss {(4*contact_ground+8*gate_ground)*wire}
Cc_syncmaster syncmaster vss {(2*contact_ground+3*gate_ground)*wire}
Cc_rstb rstb vss {(2*contact_ground+3*gate_ground)*wire}
Cc_syncslaveb syncslaveb vss {(4*contact_ground+11*gate_ground)*wire}
Cc_rsto rsto vss {(6*contact_ground+3*gate_ground)*wire}
Cc_master master vss {(5*contact_ground+6*gate_ground)*wire}
Cc_slave slave vss {(7*contact_ground+10*gate_ground)*wire}
Cc_qb qb vss {(10*contact_ground+36*gate_ground)*wire}
Cc_q q vss {32*contact_ground*wire}
Cc_ck ck vss {11*gate_ground*wire}
Ccd_ckb_p ckb ck {2*contact_gate*wire}
Ccd_ckb_n ckb ck {2*contact_gate*wire}
Ccd_sm_n rstb ckb {1*contact_gate*wire}
Ccd_sm_p rstb ck {1*contact_gate*wire}
Ccd_ss_p2 syncslaveb ckb {1*contact_gate*wire}
Ccd_ss_pr syncslaveb rstb {1*contact_gate*wire}
Ccd_ss_n3 syncslaveb ck {2*contact_gate*wire}
Ccd_rsto_p rsto syncslaveb {3*contact_gate*wire}
Ccd_rsto_n rsto syncslaveb {3*contact_gate*wire}
Ccd_m_p2 master ck {2*contact_gate*wire}
Ccd_m_n3 master ckb {2*contact_gate*wire}
Ccd_m_pr master rsto {1*contact_gate*wire}
Ccd_s_p3 slave ckb {4*contact_gate*wire}
Ccd_s_n2 slave ck {2*contact_gate*wire}
Ccd_s_nr slave syncslaveb {1*contact_gate*wire}
Ccd_qb_p qb slave {4*contact_gate*wire}
Ccd_qb_n qb slave {6*contact_gate*wire}
Ccd_q_p q qb {20*contact_gate*wire}
Ccd_q_n q qb {12*contact_gate*wire}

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
