* chopper: routes the pads to the comparator straight, crossed, or both inputs from padp
.subckt chopper padp padn swap cmp_short inp inn vdd vss
.include parasitics.inc

* decode
* cross = swap and not cmp_short, straight = not swap and not cmp_short
Nswapinv_p swapb swap vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nswapinv_n swapb swap vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncross_p1 crossm swapb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Ncross_p2 cross cmp_short crossm vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Ncross_n1 cross swapb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncross_n2 cross cmp_short vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nstraight_p1 straightm swap vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Nstraight_p2 straight cmp_short straightm vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nstraight_n1 straight swap vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nstraight_n2 straight cmp_short vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncrossinv_p crossb cross vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncrossinv_n crossb cross vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nstraightinv_p straightb straight vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nstraightinv_n straightb straight vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* transmission gates
* The pads sit between 0.55 V and vdd, where the PMOS carries the gate and the NMOS is nearly off.
* 2 PMOS fins (a few kohm) settle the comparator's input within 20 ps of a pad step and after
* each decision's kickback, and keep the chopper's drain load near 0.5 fF on each pad.
Ninp_padp_n padp crossb inp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninp_padp_p padp cross inp vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ninp_padn_n padn cross inp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninp_padn_p padn crossb inp vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ninn_padn_n padn straight inn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninn_padn_p padn straightb inn vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ninn_padp_n padp straightb inn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninn_padp_p padp straight inn vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* contacts and local interconnect
Cc_swapb swapb vss {(2*contact_ground+2*gate_ground)*wire}
Cc_cross cross vss {(3*contact_ground+5*gate_ground)*wire}
Cc_straight straight vss {(3*contact_ground+5*gate_ground)*wire}
Cc_crossb crossb vss {(2*contact_ground+3*gate_ground)*wire}
Cc_straightb straightb vss {(2*contact_ground+3*gate_ground)*wire}
Cc_inp inp vss {6*contact_ground*wire}
Cc_padp padp vss {6*contact_ground*wire}
Cc_padn padn vss {6*contact_ground*wire}
Cc_inn inn vss {6*contact_ground*wire}
Cc_swap swap vss {4*gate_ground*wire}
Cc_cmp_short cmp_short vss {4*gate_ground*wire}
Ccd_swapinv_p swapb swap {1*contact_gate*wire}
Ccd_swapinv_n swapb swap {1*contact_gate*wire}
Ccd_cross_p2 cross cmp_short {1*contact_gate*wire}
Ccd_cross_n1 cross swapb {1*contact_gate*wire}
Ccd_cross_n2 cross cmp_short {1*contact_gate*wire}
Ccd_straight_p2 straight cmp_short {1*contact_gate*wire}
Ccd_straight_n1 straight swap {1*contact_gate*wire}
Ccd_straight_n2 straight cmp_short {1*contact_gate*wire}
Ccd_crossinv_p crossb cross {1*contact_gate*wire}
Ccd_crossinv_n crossb cross {1*contact_gate*wire}
Ccd_straightinv_p straightb straight {1*contact_gate*wire}
Ccd_straightinv_n straightb straight {1*contact_gate*wire}
Ccd_inp_padp_n padp crossb {1*contact_gate*wire}
Ccd_inp_padp_p padp cross {2*contact_gate*wire}
Ccd_inp_padn_n padn cross {1*contact_gate*wire}
Ccd_inp_padn_p padn crossb {2*contact_gate*wire}
Ccd_inn_padn_n padn straight {1*contact_gate*wire}
Ccd_inn_padn_p padn straightb {2*contact_gate*wire}
Ccd_inn_padp_n padp straightb {1*contact_gate*wire}
Ccd_inn_padp_p padp straight {2*contact_gate*wire}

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
