* ckbuf_cmos: local CMOS clock buffer between a phase input and the tree's clock pins
.subckt ckbuf_cmos ck y vdd vss
.include parasitics.inc

* input stage
* 8 fins each, the same on every phase, so each phase input carries the same gate load (about
* 2 fF, a tenth of the two select buffers' inputs on the same phase)
Nin_p mid ck vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nin_n mid ck vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* output stage
* 28 fins each: seven flop and divider clock pins (about 6 fF with their route) on ck0. The
* delay adds to the lanes' launch, and at 12 fins it was 42 ps at ss with wire = 2.
Nout_p y mid vdd vdd pmos_lvt l=20n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter}
Nout_n y mid vss vss nmos_lvt l=20n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_perimeter} pdej={28*fin_perimeter}

* contacts and local interconnect
Cc_ck ck vss {16*gate_ground*wire}
Cc_mid mid vss {(16*contact_ground+56*gate_ground)*wire}
Cc_y y vss {56*contact_ground*wire}
Ccd_in_p mid ck {8*contact_gate*wire}
Ccd_in_n mid ck {8*contact_gate*wire}
Ccd_out_p y mid {28*contact_gate*wire}
Ccd_out_n y mid {28*contact_gate*wire}

* wire load
Cw_ck ck vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ckbuf_cmos
