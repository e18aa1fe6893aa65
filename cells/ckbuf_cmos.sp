* ckbuf_cmos: local CMOS clock buffer between a phase input and the tree's clock pins
.subckt ckbuf_cmos ck y vdd vss
.include parasitics.inc

* input stage
* 4 fins each, the same on every phase, so each phase input carries the same gate load
Nin_p mid ck vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nin_n mid ck vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* output stage
* 12 fins each: seven flop and divider clock pins (about 6 fF with their route) on ck0
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}
Nout_n y mid vss vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter}

* contacts and local interconnect
Cc_ck ck vss {8*gate_ground*wire}
Cc_mid mid vss {(8*contact_ground+24*gate_ground)*wire}
Cc_y y vss {24*contact_ground*wire}
Ccd_in_p mid ck {4*contact_gate*wire}
Ccd_in_n mid ck {4*contact_gate*wire}
Ccd_out_p y mid {12*contact_gate*wire}
Ccd_out_n y mid {12*contact_gate*wire}

* wire load
Cw_ck ck vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ckbuf_cmos
