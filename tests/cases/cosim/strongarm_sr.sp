* StrongARM with integrating nodes, a regenerating pair and a NOR SR latch
.subckt strongarm inp inn clk tsign t0 t1 t2 t3 t4 out vdd vss dv_inp=0 dv_inn=0
Ntail tail clk vss vss nmos_lvt l=20n nfin=8
Ninp intp inp tail vss nmos_lvt l=20n nfin=8 delvtrand={dv_inp}
Ninn intn inn tail vss nmos_lvt l=20n nfin=8 delvtrand={dv_inn}
Nnlatn latn latp intp vss nmos_lvt l=20n nfin=4
Nnlatp latp latn intn vss nmos_lvt l=20n nfin=4
Nplatn latn latp vdd vdd pmos_lvt l=20n nfin=4
Nplatp latp latn vdd vdd pmos_lvt l=20n nfin=4
Nrlatn latn clk vdd vdd pmos_lvt l=20n nfin=2
Nrlatp vdd clk latp vdd pmos_lvt l=20n nfin=2
Nrintp intp clk vdd vdd pmos_lvt l=20n nfin=2
Nrintn intn clk vdd vdd pmos_lvt l=20n nfin=2
Nsa1 sa zero vdd vdd pmos_lvt l=20n nfin=1
Nsa2 out outb sa vdd pmos_lvt l=20n nfin=1
Nsa3 out zero vss vss nmos_lvt l=20n nfin=1
Nsa4 out outb vss vss nmos_lvt l=20n nfin=1
Nsb1 sb one vdd vdd pmos_lvt l=20n nfin=1
Nsb2 outb out sb vdd pmos_lvt l=20n nfin=1
Nsb3 outb one vss vss nmos_lvt l=20n nfin=1
Nsb4 outb out vss vss nmos_lvt l=20n nfin=1
Cw_out out vss {0.15f*wire}
.ends strongarm
