* cross-coupled pair with no clock reset, so no regenerating pair can be named
.subckt strongarm inp inn clk tsign t0 t1 t2 t3 t4 out vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=8
Ninp dn inp tail vss nmos_lvt l=20n nfin=8
Ninn dp inn tail vss nmos_lvt l=20n nfin=8
Nxn1 on op dn vss nmos_lvt l=20n nfin=4
Nxn2 op on dp vss nmos_lvt l=20n nfin=4
Nbuf out on vss vss nmos_lvt l=20n nfin=1
.ends strongarm
