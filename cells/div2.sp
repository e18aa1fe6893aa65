* div2: divide-by-two with synchronous reset release
.subckt div2 ck rstb q qb rsto vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: eight fins of clocked gates
Xckb_p ckb ck vdd vdd pfet nfin=2
Xckb_n ckb ck vss vss nfet nfin=2

* reset synchroniser master, transmission gate open while ck low
* 1 fin everywhere in the synchroniser: one gate of load, 80 ps to settle
Xsm_n rstb ckb syncmaster vss nfet nfin=1
Xsm_p rstb ck syncmaster vdd pfet nfin=1

* synchroniser slave, clocked NAND open while ck high
* rstb low pulls syncslaveb high whatever the clock does, because the previous stage
* stops this clock during reset.
Xss_p1 ss_pu syncmaster vdd vdd pfet nfin=1 dshared=1
Xss_p2 syncslaveb ckb ss_pu vdd pfet nfin=1 sshared=1
Xss_pr syncslaveb rstb vdd vdd pfet nfin=1
Xss_n3 syncslaveb ck ss_pd1 vss nfet nfin=2 sshared=1
Xss_n2 ss_pd1 syncmaster ss_pd2 vss nfet nfin=2 dshared=1 sshared=1
Xss_n1 ss_pd2 rstb vss vss nfet nfin=2 dshared=1

* reset out
* 3 fins, with a 2-fin slave stack: at 1 fin the release reached the master only after the
* next ck rise at ss with wire = 2, and the first toggle slipped one cycle
Xrsto_p rsto syncslaveb vdd vdd pfet nfin=3
Xrsto_n rsto syncslaveb vss vss nfet nfin=3

* divider master, clocked NAND of qb and rsto open while ck low
* rsto low holds master high, so the slave stays low for the rest of the release cycle
* and the first toggle comes on the second rising ck after rstb.
* 2 fins on the toggle path: it has half a 6.25 GHz cycle at ss_cold
Xm_p1 m_pu qb vdd vdd pfet nfin=2 dshared=1
Xm_p2 master ck m_pu vdd pfet nfin=2 sshared=1
Xm_n3 master ckb m_pd1 vss nfet nfin=2 sshared=1
Xm_n2 m_pd1 qb m_pd2 vss nfet nfin=2 dshared=1 sshared=1
Xm_n1 m_pd2 rsto vss vss nfet nfin=2 dshared=1
* 1 fin: clear only
Xm_pr master rsto vdd vdd pfet nfin=1

* divider slave, clocked NOR of master and syncslaveb open while ck high
* 4 fins: the pull-up is a stack of three and sets the q rise
Xs_p1 s_pu1 syncslaveb vdd vdd pfet nfin=4 dshared=1
Xs_p2 s_pu2 master s_pu1 vdd pfet nfin=4 dshared=1 sshared=1
Xs_p3 slave ckb s_pu2 vdd pfet nfin=4 sshared=1
* 2 fins: stack of two against one gate of load
Xs_n2 slave ck s_pd vss nfet nfin=2 sshared=1
Xs_n1 s_pd master vss vss nfet nfin=2 dshared=1
* 1 fin: clear only
Xs_nr slave syncslaveb vss vss nfet nfin=1

* outputs
* 4 fins PMOS, 6 NMOS: qb feeds the master, the port and the 32-fin q driver, and its fall sets the q rise
Xqb_p qb slave vdd vdd pfet nfin=4
Xqb_n qb slave vss vss nfet nfin=6
* 20 fins PMOS, 12 NMOS: q clocks the next divider, up to eight ser2 and the logic's flops (about 14 fF)
* The PMOS is the larger so that q rises early and falls late. On clk3g125 the rise starts the
* 16:8 data through the next divider and the fall is the 8:4 sampling edge, so the skew adds setup.
Xq_p q qb vdd vdd pfet nfin=20
Xq_n q qb vss vss nfet nfin=12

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
