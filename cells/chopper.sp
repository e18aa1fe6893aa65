* chopper: routes the pads to the comparator straight, crossed, or both inputs from padp
.subckt chopper padp padn swap cmp_short inp inn vdd vss

* decode
* cross = swap and not cmp_short, straight = not swap and not cmp_short
Nswapinv_p swapb swap vdd vdd pmos_lvt l=20n nfin=1
Nswapinv_n swapb swap vss vss nmos_lvt l=20n nfin=1
Ncross_p1 crossm swapb vdd vdd pmos_lvt l=20n nfin=1
Ncross_p2 cross cmp_short crossm vdd pmos_lvt l=20n nfin=1
Ncross_n1 cross swapb vss vss nmos_lvt l=20n nfin=1
Ncross_n2 cross cmp_short vss vss nmos_lvt l=20n nfin=1
Nstraight_p1 straightm swap vdd vdd pmos_lvt l=20n nfin=1
Nstraight_p2 straight cmp_short straightm vdd pmos_lvt l=20n nfin=1
Nstraight_n1 straight swap vss vss nmos_lvt l=20n nfin=1
Nstraight_n2 straight cmp_short vss vss nmos_lvt l=20n nfin=1
Ncrossinv_p crossb cross vdd vdd pmos_lvt l=20n nfin=1
Ncrossinv_n crossb cross vss vss nmos_lvt l=20n nfin=1
Nstraightinv_p straightb straight vdd vdd pmos_lvt l=20n nfin=1
Nstraightinv_n straightb straight vss vss nmos_lvt l=20n nfin=1

* transmission gates
* The pads sit between 0.55 V and vdd, where the PMOS carries the gate and the NMOS is nearly off.
* 2 PMOS fins (a few kohm) settle the comparator's input within 20 ps of a pad step and after
* each decision's kickback, and keep the chopper's drain load near 0.5 fF on each pad.
Ninp_padp_n padp crossb inp vss nmos_lvt l=20n nfin=1
Ninp_padp_p padp cross inp vdd pmos_lvt l=20n nfin=2
Ninp_padn_n padn cross inp vss nmos_lvt l=20n nfin=1
Ninp_padn_p padn crossb inp vdd pmos_lvt l=20n nfin=2
Ninn_padn_n padn straight inn vss nmos_lvt l=20n nfin=1
Ninn_padn_p padn straightb inn vdd pmos_lvt l=20n nfin=2
Ninn_padp_n padp straightb inn vss nmos_lvt l=20n nfin=1
Ninn_padp_p padp straight inn vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_swap swap vss {0.15f*wire}
Cw_swapb swapb vss {0.15f*wire}
Cw_cmp_short cmp_short vss {0.15f*wire}
Cw_crossm crossm vss {0.15f*wire}
Cw_straightm straightm vss {0.15f*wire}
Cw_cross cross vss {0.15f*wire}
Cw_crossb crossb vss {0.15f*wire}
Cw_straight straight vss {0.15f*wire}
Cw_straightb straightb vss {0.15f*wire}
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_padp padp vss {0.15f*wire}
Cw_padn padn vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends chopper
