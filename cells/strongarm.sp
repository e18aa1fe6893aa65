* strongarm: clocked comparator with SR latch and its own offset trim
.subckt strongarm inp inn clk tsign t0 t1 t2 t3 t4 out vdd vss
+ dv_inp=0 dv_inn=0 dv_nlatp=0 dv_nlatn=0 dv_platp=0 dv_platn=0 dv_steerp=0 dv_steern=0

* tail
* 2 fins: about 75 uA, which keeps the input pair near weak inversion with the pads anywhere
* from 0.55 V to vdd, so the latch pairs' offsets reach the input divided by about 3
Ntail tail clk vss vss nmos_lvt l=20n nfin=2

* input pair
* 12 fins: with the trim bank's 16 fins on each input, about 1.2 fF on each pad through the
* chopper with clk low
Ninp intp inp tail vss nmos_lvt l=20n nfin=12 delvtrand={dv_inp}
Ninn intn inn tail vss nmos_lvt l=20n nfin=12 delvtrand={dv_inn}

* integrating nodes
* 5 fF lengthens the integration, so the trim current, which lags while the bank's drain
* nodes catch up, has acted before the latch fires (2 fF gives about two thirds of the range)
Cintp intp vss {5f*cscale}
Cintn intn vss {5f*cscale}

* cross-coupled pairs
Nnlatn latn latp intp vss nmos_lvt l=20n nfin=2 delvtrand={dv_nlatn}
Nnlatp latp latn intn vss nmos_lvt l=20n nfin=2 delvtrand={dv_nlatp}
Nplatn latn latp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_platn}
Nplatp latp latn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_platp}

* reset
* 1 fin on the integrating nodes: about 100 ps against a 1.28 ns reset half
Nrlatn latn clk vdd vdd pmos_lvt l=20n nfin=2
Nrlatp latp clk vdd vdd pmos_lvt l=20n nfin=2
Nrintp intp clk vdd vdd pmos_lvt l=20n nfin=1
Nrintn intn clk vdd vdd pmos_lvt l=20n nfin=1

* trim bank
* Each unit has half its fins on inp and half on inn, so it adds current at the input common
* mode and no gain. Its sources share the tail, so a unit fin carries what an input fin carries
* at every corner and the step follows the input pair. The bank's drains go to one side
* through the steering switches (tsign = 1 to intn, which raises the trip point).
* Units are switched at the drain by PMOS, because NMOS switches there or at the sources
* lose their drive when the pads sit near vdd and the tail rises.
Nunit0 d0 inp tail vss nmos_lvt l=20n nfin=1
Nunit1p d1 inp tail vss nmos_lvt l=20n nfin=1
Nunit1n d1 inn tail vss nmos_lvt l=20n nfin=1
Nunit2p d2 inp tail vss nmos_lvt l=20n nfin=2
Nunit2n d2 inn tail vss nmos_lvt l=20n nfin=2
Nunit3p d3 inp tail vss nmos_lvt l=20n nfin=4
Nunit3n d3 inn tail vss nmos_lvt l=20n nfin=4
Nunit4p d4 inp tail vss nmos_lvt l=20n nfin=8
Nunit4n d4 inn tail vss nmos_lvt l=20n nfin=8
* gate load on inn to match the LSB unit on inp
Nunit0d tail inn tail vss nmos_lvt l=20n nfin=1

* magnitude switches, half the unit fins
Nbit0 trim t0b d0 vdd pmos_lvt l=20n nfin=1
Nbit1 trim t1b d1 vdd pmos_lvt l=20n nfin=1
Nbit2 trim t2b d2 vdd pmos_lvt l=20n nfin=2
Nbit3 trim t3b d3 vdd pmos_lvt l=20n nfin=4
Nbit4 trim t4b d4 vdd pmos_lvt l=20n nfin=8

* sign steering
* 8 fins: about 25 mV across at full scale, which the units' drains can spare
Nsteerp intp tsign trim vdd pmos_lvt l=20n nfin=8 delvtrand={dv_steerp}
Nsteern intn tsignb trim vdd pmos_lvt l=20n nfin=8 delvtrand={dv_steern}
* The trip point moves about 8 mV for each fF of imbalance between the integrating nodes, so a
* dummy node with the trim node's switch junctions always hangs on the other side.
Ndummyp intp tsignb dummy vdd pmos_lvt l=20n nfin=8
Ndummyn intn tsign dummy vdd pmos_lvt l=20n nfin=8
Ndummy dummy vdd vdd vdd pmos_lvt l=20n nfin=16

* trim bit inverters
Nsinvp tsignb tsign vdd vdd pmos_lvt l=20n nfin=1
Nsinvn tsignb tsign vss vss nmos_lvt l=20n nfin=1
Ninv0p t0b t0 vdd vdd pmos_lvt l=20n nfin=1
Ninv0n t0b t0 vss vss nmos_lvt l=20n nfin=1
Ninv1p t1b t1 vdd vdd pmos_lvt l=20n nfin=1
Ninv1n t1b t1 vss vss nmos_lvt l=20n nfin=1
Ninv2p t2b t2 vdd vdd pmos_lvt l=20n nfin=1
Ninv2n t2b t2 vss vss nmos_lvt l=20n nfin=1
Ninv3p t3b t3 vdd vdd pmos_lvt l=20n nfin=1
Ninv3n t3b t3 vss vss nmos_lvt l=20n nfin=1
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1

* latch node buffers
* Both outputs sit low through reset, so the SR latch's state never loads one latch node more
* than the other.
Nbufn_p one latn vdd vdd pmos_lvt l=20n nfin=1
Nbufn_n one latn vss vss nmos_lvt l=20n nfin=1
Nbufp_p zero latp vdd vdd pmos_lvt l=20n nfin=1
Nbufp_n zero latp vss vss nmos_lvt l=20n nfin=1

* SR latch, holds the decision through reset
Nsa1 sa zero vdd vdd pmos_lvt l=20n nfin=1
Nsa2 out outb sa vdd pmos_lvt l=20n nfin=1
Nsa3 out zero vss vss nmos_lvt l=20n nfin=1
Nsa4 out outb vss vss nmos_lvt l=20n nfin=1
Nsb1 sb one vdd vdd pmos_lvt l=20n nfin=1
Nsb2 outb out sb vdd pmos_lvt l=20n nfin=1
Nsb3 outb one vss vss nmos_lvt l=20n nfin=1
Nsb4 outb out vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_clk clk vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_intp intp vss {0.15f*wire}
Cw_intn intn vss {0.15f*wire}
Cw_latp latp vss {0.15f*wire}
Cw_latn latn vss {0.15f*wire}
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_trim trim vss {0.15f*wire}
Cw_dummy dummy vss {0.15f*wire}
Cw_tsign tsign vss {0.15f*wire}
Cw_tsignb tsignb vss {0.15f*wire}
Cw_t0 t0 vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_t3 t3 vss {0.15f*wire}
Cw_t4 t4 vss {0.15f*wire}
Cw_t0b t0b vss {0.15f*wire}
Cw_t1b t1b vss {0.15f*wire}
Cw_t2b t2b vss {0.15f*wire}
Cw_t3b t3b vss {0.15f*wire}
Cw_t4b t4b vss {0.15f*wire}
Cw_one one vss {0.15f*wire}
Cw_zero zero vss {0.15f*wire}
Cw_sa sa vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_outb outb vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends strongarm
