* outflop: rising-edge flip-flop with matched outputs and a short clock-to-q, for the lane outputs
.subckt outflop d ck q qb vdd vss
.include parasitics.inc

* local clock complement
* 6 fins: the slave gates' PMOS sit on ckb, so its edge opens the slave
Xckb_p ckb ck vdd vdd pfet nfin=6
Xckb_n ckb ck vss vss nfet nfin=6

* master, open while ck low
* 2 fins: charges the 12-fin mastern gate within the setup the 120 ps hops leave
Xm_n d ckb master vss nfet nfin=2
Xm_p d ck master vdd pfet nfin=2

* both master rails, static while the slave reads them
* 6 and 9 fins: they charge the 22-fin output gates through the slave gates, and masterp
* carries the slave kick on mastern as well, so it gets the wider inverter to keep q and qb together
Xmn_p mastern master vdd vdd pfet nfin=6
Xmn_n mastern master vss vss nfet nfin=6
Xmp_p masterp mastern vdd vdd pfet nfin=9
Xmp_n masterp mastern vss vss nfet nfin=9

* slave, open while ck high
* 6 fins: with 2 fins into 22 of output gate the slave stage set most of the clock-to-q
Xst_n mastern ck slaveq vss nfet nfin=6
Xst_p mastern ckb slaveq vdd pfet nfin=6
Xsc_n masterp ck slaveqb vss nfet nfin=6
Xsc_p masterp ckb slaveqb vdd pfet nfin=6

* outputs
* 12 + 10 fins, which the lane model's inverters copy. 16 + 14 fins gained
* 1 to 2 ps at ss_cold with doubled wire loads, because the slave stage sets the delay.
Xq_p q slaveq vdd vdd pfet nfin=10
Xq_n q slaveq vss vss nfet nfin=12
Xqb_p qb slaveqb vdd vdd pfet nfin=10
Xqb_n qb slaveqb vss vss nfet nfin=12

* wire load
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mastern mastern vss {0.15f*wire}
Cw_masterp masterp vss {0.15f*wire}
Cw_slaveq slaveq vss {0.15f*wire}
Cw_slaveqb slaveqb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends outflop
