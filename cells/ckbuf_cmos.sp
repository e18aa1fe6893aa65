* ckbuf_cmos: local CMOS clock buffer between a phase input and the tree's clock pins
.subckt ckbuf_cmos ck y vdd vss
.include parasitics.inc

* input stage
* 8 fins each, the same on every phase, so each phase input carries the same gate load (about
* 2 fF, a tenth of the two select buffers' inputs on the same phase)
Xin_p mid ck vdd vdd pfet nfin=8
Xin_n mid ck vss vss nfet nfin=8

* output stage
* 28 fins each: seven flop and divider clock pins (about 6 fF with their route) on ck0. The
* delay adds to the lanes' launch, and at 12 fins it was 42 ps at ss with wire = 2.
Xout_p y mid vdd vdd pfet nfin=28
Xout_n y mid vss vss nfet nfin=28

* wire load
Cw_ck ck vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends ckbuf_cmos
