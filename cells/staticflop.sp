* staticflop: rising-edge flip-flop whose master and slave both regenerate
.subckt staticflop d ck q vdd vss fins=4
.include parasitics.inc

* The internal stages follow the output's fins only for the clk84 flop (fins = 24), whose slave
* node carries 48 fins of output gate. Every lane flop (fins = 4) takes the lower bounds.

* local clock complement
* 3 fins, 4 on the clk84 flop: its edge opens the slave's PMOS and closes the master's NMOS
Xckb_p ckb ck vdd vdd pfet nfin={max(3, fins/6)}
Xckb_n ckb ck vss vss nfet nfin={max(3, fins/6)}

* master, open while ck low
* 3 fins PMOS, 2 NMOS: the PMOS closes first on the rising ck, so rising data gets the wider gate
Xm_n d ckb master vss nfet nfin=2
Xm_p d ck master vdd pfet nfin=3

* master inverter
* 4 fins NMOS, 3 PMOS: the lower trip point evens the setup of rising and falling data. The slave
* node shares its charge with mastern when the slave opens, so on the clk84 flop the inverter is
* half the output's size.
Xmn_p mastern master vdd vdd pfet nfin={max(3, fins/2)}
Xmn_n mastern master vss vss nfet nfin={max(4, fins/2)}

* master keeper, a clocked inverter that closes the latch while ck high
* It is off while the master is open, so it never fights d. A late d leaves the loop near its
* trip point at the ck rise, and the loop then resolves to a full level within a few ps instead
* of holding a mid level through the cycle.
* 2 fins: resolves faster than one, and its drains add little to the master node
Xmk_p1 mk_pu mastern vdd vdd pfet nfin=2 dshared=1
Xmk_p2 master ckb mk_pu vdd pfet nfin=2 sshared=1
Xmk_n2 master ck mk_pd vss nfet nfin=2 sshared=1
Xmk_n1 mk_pd mastern vss vss nfet nfin=2 dshared=1

* slave, open while ck high
* 4 fins, half the output on the clk84 flop: the slave gate and the output stage set the clock-to-q
Xs_n mastern ck slave vss nfet nfin={max(4, fins/2)}
Xs_p mastern ckb slave vdd pfet nfin={max(4, fins/2)}

* output
* fins from the instance: 24 on the clk84 flop for four ser2 clock pins (about 80 fins of gate)
* and a phase net's route, 4 on a lane flop for the next flop's data pin
Xq_p q slave vdd vdd pfet nfin={fins}
Xq_n q slave vss vss nfet nfin={fins}

* slave keeper, a clocked inverter from q that closes the latch while ck low
* 1 fin: q is strong, and the keeper only holds the slave node
Xsk_p1 sk_pu q vdd vdd pfet nfin=1 dshared=1
Xsk_p2 slave ck sk_pu vdd pfet nfin=1 sshared=1
Xsk_n2 slave ckb sk_pd vss nfet nfin=1 sshared=1
Xsk_n1 sk_pd q vss vss nfet nfin=1 dshared=1

* wire load
Cw_d d vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_master master vss {0.15f*wire}
Cw_mastern mastern vss {0.15f*wire}
Cw_mk_pu mk_pu vss {0.15f*wire}
Cw_mk_pd mk_pd vss {0.15f*wire}
Cw_slave slave vss {0.15f*wire}
Cw_sk_pu sk_pu vss {0.15f*wire}
Cw_sk_pd sk_pd vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends staticflop
