* ckflop: rising-edge flip-flop with one strong output and a short clock-to-q
.subckt ckflop d ck q vdd vss
.include parasitics.inc

* local clock complement
* 2 fins: two TG gates
Xckb_p ckb ck vdd vdd pfet nfin=2
Xckb_n ckb ck vss vss nfet nfin=2

* master, open while ck low
* 2 fins: it charges the 8-fin mastern gate within the setup left after the divider
Xm_n d ckb master vss nfet nfin=2
Xm_p d ck master vdd pfet nfin=2

* master rail, static while the slave reads it
* 4 fins: charges the 44-fin output gate through the slave gate
Xmn_p mastern master vdd vdd pfet nfin=4
Xmn_n mastern master vss vss nfet nfin=4

* slave, open while ck high
* 4 fins: the slave gate sets most of the clock-to-q
Xst_n mastern ck slaveq vss nfet nfin=4
Xst_p mastern ckb slaveq vdd pfet nfin=4

* output
* 24 + 20 fins: as clk84 it drives four ser2 clock pins (about 80 fins of gate) and a phase
* net's route
Xq_p q slaveq vdd vdd pfet nfin=20
Xq_n q slaveq vss vss nfet nfin=24

* wire load
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mastern mastern vss {0.15f*wire}
Cw_slaveq slaveq vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ckflop
