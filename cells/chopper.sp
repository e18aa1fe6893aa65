* chopper: routes the pads to the comparator straight, crossed, or both inputs from padp
.subckt chopper padp padn swap cmp_short inp inn vdd vss
.include parasitics.inc

* decode
* cross = swap and not cmp_short, straight = not swap and not cmp_short
Xswapinv_p swapb swap vdd vdd pfet nfin=1
Xswapinv_n swapb swap vss vss nfet nfin=1
Xcross_p1 crossm swapb vdd vdd pfet nfin=1 dshared=1
Xcross_p2 cross cmp_short crossm vdd pfet nfin=1 sshared=1
Xcross_n1 cross swapb vss vss nfet nfin=1
Xcross_n2 cross cmp_short vss vss nfet nfin=1
Xstraight_p1 straightm swap vdd vdd pfet nfin=1 dshared=1
Xstraight_p2 straight cmp_short straightm vdd pfet nfin=1 sshared=1
Xstraight_n1 straight swap vss vss nfet nfin=1
Xstraight_n2 straight cmp_short vss vss nfet nfin=1
Xcrossinv_p crossb cross vdd vdd pfet nfin=1
Xcrossinv_n crossb cross vss vss nfet nfin=1
Xstraightinv_p straightb straight vdd vdd pfet nfin=1
Xstraightinv_n straightb straight vss vss nfet nfin=1

* transmission gates
* The pads sit between 0.55 V and vdd, where the PMOS carries the gate and the NMOS is nearly off.
* 2 PMOS fins (a few kohm) settle the comparator's input within 20 ps of a pad step and after
* each decision's kickback, and keep the chopper's drain load near 0.5 fF on each pad.
Xinp_padp_n padp crossb inp vss nfet nfin=1
Xinp_padp_p padp cross inp vdd pfet nfin=2
Xinp_padn_n padn cross inp vss nfet nfin=1
Xinp_padn_p padn crossb inp vdd pfet nfin=2
Xinn_padn_n padn straight inn vss nfet nfin=1
Xinn_padn_p padn straightb inn vdd pfet nfin=2
Xinn_padp_n padp straightb inn vss nfet nfin=1
Xinn_padp_p padp straight inn vdd pfet nfin=2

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
