* strongarm: clocked comparator with SR latch and its own offset trim
.subckt strongarm inp inn clk tsign t0 t1 t2 t3 t4 out vdd vss
+ dv_inp=0 dv_inn=0 dv_nlatp=0 dv_nlatn=0 dv_platp=0 dv_platn=0 dv_steerp=0 dv_steern=0
.include parasitics.inc

* tail
* 2 fins: about 75 uA, which keeps the input pair near weak inversion with the pads anywhere
* from 0.55 V to vdd, so the latch pairs' offsets reach the input divided by about 3
Ntail tail clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* input pair
* 11 fins against the bank's 31: code 31 reaches 1.5 to 1.8 times the worst-sign offset, with
* steps of 3.1 to 4.3 mV near code 0
Ninp intp inp tail vss nmos_lvt l=20n nfin=11 delvtrand={dv_inp} asej={11*fin_area} adej={11*fin_area} psej={11*fin_perimeter} pdej={11*fin_perimeter}
Ninn intn inn tail vss nmos_lvt l=20n nfin=11 delvtrand={dv_inn} asej={11*fin_area} adej={11*fin_area} psej={11*fin_perimeter} pdej={11*fin_perimeter}

* integrating nodes
* 5 fF lengthens the integration, so the trim current, which lags while the bank's drain
* nodes catch up, has acted before the latch fires (2 fF gives about two thirds of the range)
Cintp intp vss {5f*cscale}
Cintn intn vss {5f*cscale}

* cross-coupled pairs
Nnlatn latn latp intp vss nmos_lvt l=20n nfin=2 delvtrand={dv_nlatn} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nnlatp latp latn intn vss nmos_lvt l=20n nfin=2 delvtrand={dv_nlatp} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nplatn latn latp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_platn} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nplatp latp latn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_platp} asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* reset
* 1 fin on the integrating nodes: about 100 ps against a 1.28 ns reset half
Nrlatn latn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nrlatp latp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nrintp intp clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nrintn intn clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* trim bank
* Each unit has half its fins on inp and half on inn, so it adds current at the input common
* mode and no gain. Its sources share the tail, so a unit fin carries what an input fin carries
* at every corner and the step follows the input pair. The bank's drains go to one side
* through the steering switches (tsign = 1 to intn, which raises the trip point).
* Units are switched at the drain by PMOS, because NMOS switches there or at the sources
* lose their drive when the pads sit near vdd and the tail rises.
Nunit0 d0 inp tail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Nunit1p d1 inp tail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nunit1n d1 inn tail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nunit2p d2 inp tail vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nunit2n d2 inn tail vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nunit3p d3 inp tail vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nunit3n d3 inn tail vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nunit4p d4 inp tail vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nunit4n d4 inn tail vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
* gate load on inn to match the LSB unit on inp
Nunit0d tail inn tail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* magnitude switches, half the unit fins
Nbit0 trim t0b d0 vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nbit1 trim t1b d1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbit2 trim t2b d2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nbit3 trim t3b d3 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nbit4 trim t4b d4 vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* sign steering
* 8 fins: about 25 mV across at full scale, which the units' drains can spare
Nsteerp intp tsign trim vdd pmos_lvt l=20n nfin=8 delvtrand={dv_steerp} asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Nsteern intn tsignb trim vdd pmos_lvt l=20n nfin=8 delvtrand={dv_steern} asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
* The trip point moves about 8 mV for each fF of imbalance between the integrating nodes, so a
* dummy node with the same switch junctions as the trim node always hangs on the other side.
Ndummyp intp tsignb dummy vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Ndummyn intn tsign dummy vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* bank copy on the dummy node
* A unit switched in hangs its drain node on the steered side, where it slowed that side against
* the unit's own current. Each copy node carries a unit's drain junctions and joins the dummy node
* on the same bit, so both sides gain the same capacitance. The copy devices are PMOS on the bit
* itself, which holds a copy node at vdd while its bit is off, because a copy node left to
* leakage stalled the operating point at ss_cold.
Ncopybit0 dummy t0b copy0 vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Ncopybit1 dummy t1b copy1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncopybit2 dummy t2b copy2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncopybit3 dummy t3b copy3 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncopybit4 dummy t4b copy4 vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Ncopy0 copy0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Ncopy1p copy1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncopy1n copy1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ncopy2p copy2 t2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncopy2n copy2 t2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ncopy3p copy3 t3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncopy3n copy3 t3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ncopy4p copy4 t4 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Ncopy4n copy4 t4 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* trim bit inverters
Nsinvp tsignb tsign vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nsinvn tsignb tsign vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv0p t0b t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv0n t0b t0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv1p t1b t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv1n t1b t1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv2p t2b t2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv2n t2b t2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv3p t3b t3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv3n t3b t3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv4p t4b t4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Ninv4n t4b t4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* latch node buffers
* Both outputs sit low through reset, so the SR latch's state never loads one latch node more
* than the other.
Nbufn_p one latn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbufn_n one latn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbufp_p zero latp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nbufp_n zero latp vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* SR latch, holds the decision through reset
Nsa1 sa zero vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Nsa2 out outb sa vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nsa3 out zero vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nsa4 out outb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nsb1 sb one vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={0.5*fin_area} psej={1*fin_perimeter} pdej={0.5*fin_perimeter}
Nsb2 outb out sb vdd pmos_lvt l=20n nfin=1 asej={0.5*fin_area} adej={1*fin_area} psej={0.5*fin_perimeter} pdej={1*fin_perimeter}
Nsb3 outb one vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}
Nsb4 outb out vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter}

* contacts and local interconnect
Cc_tail tail vss {57*contact_ground*wire}
Cc_intp intp vss {30*contact_ground*wire}
Cc_intn intn vss {30*contact_ground*wire}
Cc_latn latn vss {(6*contact_ground+6*gate_ground)*wire}
Cc_latp latp vss {(6*contact_ground+6*gate_ground)*wire}
Cc_d1 d1 vss {3*contact_ground*wire}
Cc_d2 d2 vss {6*contact_ground*wire}
Cc_d3 d3 vss {12*contact_ground*wire}
Cc_d4 d4 vss {24*contact_ground*wire}
Cc_trim trim vss {32*contact_ground*wire}
Cc_dummy dummy vss {32*contact_ground*wire}
Cc_copy1 copy1 vss {3*contact_ground*wire}
Cc_copy2 copy2 vss {6*contact_ground*wire}
Cc_copy3 copy3 vss {12*contact_ground*wire}
Cc_copy4 copy4 vss {24*contact_ground*wire}
Cc_tsignb tsignb vss {(2*contact_ground+16*gate_ground)*wire}
Cc_t0b t0b vss {(2*contact_ground+2*gate_ground)*wire}
Cc_t1b t1b vss {(2*contact_ground+2*gate_ground)*wire}
Cc_t2b t2b vss {(2*contact_ground+4*gate_ground)*wire}
Cc_t3b t3b vss {(2*contact_ground+8*gate_ground)*wire}
Cc_t4b t4b vss {(2*contact_ground+16*gate_ground)*wire}
Cc_one one vss {(2*contact_ground+2*gate_ground)*wire}
Cc_zero zero vss {(2*contact_ground+2*gate_ground)*wire}
Cc_out out vss {(3*contact_ground+2*gate_ground)*wire}
Cc_outb outb vss {(3*contact_ground+2*gate_ground)*wire}
Cc_clk clk vss {8*gate_ground*wire}
Cc_inp inp vss {27*gate_ground*wire}
Cc_inn inn vss {27*gate_ground*wire}
Cc_tsign tsign vss {18*gate_ground*wire}
Cc_t0 t0 vss {3*gate_ground*wire}
Cc_t1 t1 vss {4*gate_ground*wire}
Cc_t2 t2 vss {6*gate_ground*wire}
Cc_t3 t3 vss {10*gate_ground*wire}
Cc_t4 t4 vss {18*gate_ground*wire}
Ccd_tail tail clk {2*contact_gate*wire}
Ccd_inp intp inp {11*contact_gate*wire}
Ccd_inn intn inn {11*contact_gate*wire}
Ccd_nlatn latn latp {2*contact_gate*wire}
Ccd_nlatp latp latn {2*contact_gate*wire}
Ccd_platn latn latp {2*contact_gate*wire}
Ccd_platp latp latn {2*contact_gate*wire}
Ccd_rlatn latn clk {2*contact_gate*wire}
Ccd_rlatp latp clk {2*contact_gate*wire}
Ccd_rintp intp clk {1*contact_gate*wire}
Ccd_rintn intn clk {1*contact_gate*wire}
Ccd_unit1p d1 inp {1*contact_gate*wire}
Ccd_unit1n d1 inn {1*contact_gate*wire}
Ccd_unit2p d2 inp {2*contact_gate*wire}
Ccd_unit2n d2 inn {2*contact_gate*wire}
Ccd_unit3p d3 inp {4*contact_gate*wire}
Ccd_unit3n d3 inn {4*contact_gate*wire}
Ccd_unit4p d4 inp {8*contact_gate*wire}
Ccd_unit4n d4 inn {8*contact_gate*wire}
Ccd_unit0d tail inn {1*contact_gate*wire}
Ccd_bit0 trim t0b {1*contact_gate*wire}
Ccd_bit1 trim t1b {1*contact_gate*wire}
Ccd_bit2 trim t2b {2*contact_gate*wire}
Ccd_bit3 trim t3b {4*contact_gate*wire}
Ccd_bit4 trim t4b {8*contact_gate*wire}
Ccd_steerp intp tsign {8*contact_gate*wire}
Ccd_steern intn tsignb {8*contact_gate*wire}
Ccd_dummyp intp tsignb {8*contact_gate*wire}
Ccd_dummyn intn tsign {8*contact_gate*wire}
Ccd_copybit0 dummy t0b {1*contact_gate*wire}
Ccd_copybit1 dummy t1b {1*contact_gate*wire}
Ccd_copybit2 dummy t2b {2*contact_gate*wire}
Ccd_copybit3 dummy t3b {4*contact_gate*wire}
Ccd_copybit4 dummy t4b {8*contact_gate*wire}
Ccd_copy1p copy1 t1 {1*contact_gate*wire}
Ccd_copy1n copy1 t1 {1*contact_gate*wire}
Ccd_copy2p copy2 t2 {2*contact_gate*wire}
Ccd_copy2n copy2 t2 {2*contact_gate*wire}
Ccd_copy3p copy3 t3 {4*contact_gate*wire}
Ccd_copy3n copy3 t3 {4*contact_gate*wire}
Ccd_copy4p copy4 t4 {8*contact_gate*wire}
Ccd_copy4n copy4 t4 {8*contact_gate*wire}
Ccd_sinvp tsignb tsign {1*contact_gate*wire}
Ccd_sinvn tsignb tsign {1*contact_gate*wire}
Ccd_inv0p t0b t0 {1*contact_gate*wire}
Ccd_inv0n t0b t0 {1*contact_gate*wire}
Ccd_inv1p t1b t1 {1*contact_gate*wire}
Ccd_inv1n t1b t1 {1*contact_gate*wire}
Ccd_inv2p t2b t2 {1*contact_gate*wire}
Ccd_inv2n t2b t2 {1*contact_gate*wire}
Ccd_inv3p t3b t3 {1*contact_gate*wire}
Ccd_inv3n t3b t3 {1*contact_gate*wire}
Ccd_inv4p t4b t4 {1*contact_gate*wire}
Ccd_inv4n t4b t4 {1*contact_gate*wire}
Ccd_bufn_p one latn {1*contact_gate*wire}
Ccd_bufn_n one latn {1*contact_gate*wire}
Ccd_bufp_p zero latp {1*contact_gate*wire}
Ccd_bufp_n zero latp {1*contact_gate*wire}
Ccd_sa2 out outb {1*contact_gate*wire}
Ccd_sa3 out zero {1*contact_gate*wire}
Ccd_sa4 out outb {1*contact_gate*wire}
Ccd_sb2 outb out {1*contact_gate*wire}
Ccd_sb3 outb one {1*contact_gate*wire}
Ccd_sb4 outb out {1*contact_gate*wire}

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
Cw_copy0 copy0 vss {0.15f*wire}
Cw_copy1 copy1 vss {0.15f*wire}
Cw_copy2 copy2 vss {0.15f*wire}
Cw_copy3 copy3 vss {0.15f*wire}
Cw_copy4 copy4 vss {0.15f*wire}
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
