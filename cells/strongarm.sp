* strongarm: clocked comparator with SR latch and its own offset trim
.subckt strongarm inp inn clk tsign t0 t1 t2 t3 t4 out vdd vss
+ dv_inp=0 dv_inn=0 dv_nlatp=0 dv_nlatn=0 dv_platp=0 dv_platn=0 dv_steerp=0 dv_steern=0
.include parasitics.inc

* tail
* 2 fins: about 75 uA, which keeps the input pair near weak inversion with the pads anywhere
* from 0.55 V to vdd, so the latch pairs' offsets reach the input divided by about 3
Xtail tail clk vss vss nfet nfin=2

* input pair
* 11 fins against the bank's 31: code 31 reaches 1.5 to 1.8 times the worst-sign offset, with
* steps of 3.1 to 4.3 mV near code 0
Xinp intp inp tail vss nfet nfin=11 dvt={dv_inp}
Xinn intn inn tail vss nfet nfin=11 dvt={dv_inn}

* integrating nodes
* 5 fF lengthens the integration, so the trim current, which lags while the bank's drain
* nodes catch up, has acted before the latch fires (2 fF gives about two thirds of the range)
Cintp intp vss {5f*cscale}
Cintn intn vss {5f*cscale}

* cross-coupled pairs
Xnlatn latn latp intp vss nfet nfin=2 dvt={dv_nlatn}
Xnlatp latp latn intn vss nfet nfin=2 dvt={dv_nlatp}
Xplatn latn latp vdd vdd pfet nfin=2 dvt={dv_platn}
Xplatp latp latn vdd vdd pfet nfin=2 dvt={dv_platp}

* reset
* 1 fin on the integrating nodes: about 100 ps against a 1.28 ns reset half
Xrlatn latn clk vdd vdd pfet nfin=2
Xrlatp latp clk vdd vdd pfet nfin=2
Xrintp intp clk vdd vdd pfet nfin=1
Xrintn intn clk vdd vdd pfet nfin=1

* trim bank
* Each unit has half its fins on inp and half on inn, so it adds current at the input common
* mode and no gain. Its sources share the tail, so a unit fin carries what an input fin carries
* at every corner and the step follows the input pair. The bank's drains go to one side
* through the steering switches (tsign = 1 to intn, which raises the trip point).
* Units are switched at the drain by PMOS, because NMOS switches there or at the sources
* lose their drive when the pads sit near vdd and the tail rises.
Xunit0 d0 inp tail vss nfet nfin=1 dshared=1
Xunit1p d1 inp tail vss nfet nfin=1
Xunit1n d1 inn tail vss nfet nfin=1
Xunit2p d2 inp tail vss nfet nfin=2
Xunit2n d2 inn tail vss nfet nfin=2
Xunit3p d3 inp tail vss nfet nfin=4
Xunit3n d3 inn tail vss nfet nfin=4
Xunit4p d4 inp tail vss nfet nfin=8
Xunit4n d4 inn tail vss nfet nfin=8
* gate load on inn to match the LSB unit on inp
Xunit0d tail inn tail vss nfet nfin=1

* magnitude switches, half the unit fins
Xbit0 trim t0b d0 vdd pfet nfin=1 sshared=1
Xbit1 trim t1b d1 vdd pfet nfin=1
Xbit2 trim t2b d2 vdd pfet nfin=2
Xbit3 trim t3b d3 vdd pfet nfin=4
Xbit4 trim t4b d4 vdd pfet nfin=8

* sign steering
* 8 fins: about 25 mV across at full scale, which the units' drains can spare
Xsteerp intp tsign trim vdd pfet nfin=8 dvt={dv_steerp}
Xsteern intn tsignb trim vdd pfet nfin=8 dvt={dv_steern}
* The trip point moves about 8 mV for each fF of imbalance between the integrating nodes, so a
* dummy node with the same switch junctions as the trim node always hangs on the other side.
Xdummyp intp tsignb dummy vdd pfet nfin=8
Xdummyn intn tsign dummy vdd pfet nfin=8

* bank copy on the dummy node
* A unit switched in hangs its drain node on the steered side, where it slowed that side against
* the unit's own current. Each copy node carries a unit's drain junctions and joins the dummy node
* on the same bit, so both sides gain the same capacitance. The copy devices are PMOS on the bit
* itself, which holds a copy node at vdd while its bit is off, because a copy node left to
* leakage stalled the operating point at ss_cold.
Xcopybit0 dummy t0b copy0 vdd pfet nfin=1 sshared=1
Xcopybit1 dummy t1b copy1 vdd pfet nfin=1
Xcopybit2 dummy t2b copy2 vdd pfet nfin=2
Xcopybit3 dummy t3b copy3 vdd pfet nfin=4
Xcopybit4 dummy t4b copy4 vdd pfet nfin=8
Xcopy0 copy0 t0 vdd vdd pfet nfin=1 dshared=1
Xcopy1p copy1 t1 vdd vdd pfet nfin=1
Xcopy1n copy1 t1 vdd vdd pfet nfin=1
Xcopy2p copy2 t2 vdd vdd pfet nfin=2
Xcopy2n copy2 t2 vdd vdd pfet nfin=2
Xcopy3p copy3 t3 vdd vdd pfet nfin=4
Xcopy3n copy3 t3 vdd vdd pfet nfin=4
Xcopy4p copy4 t4 vdd vdd pfet nfin=8
Xcopy4n copy4 t4 vdd vdd pfet nfin=8

* trim bit inverters
Xsinvp tsignb tsign vdd vdd pfet nfin=1
Xsinvn tsignb tsign vss vss nfet nfin=1
Xinv0p t0b t0 vdd vdd pfet nfin=1
Xinv0n t0b t0 vss vss nfet nfin=1
Xinv1p t1b t1 vdd vdd pfet nfin=1
Xinv1n t1b t1 vss vss nfet nfin=1
Xinv2p t2b t2 vdd vdd pfet nfin=1
Xinv2n t2b t2 vss vss nfet nfin=1
Xinv3p t3b t3 vdd vdd pfet nfin=1
Xinv3n t3b t3 vss vss nfet nfin=1
Xinv4p t4b t4 vdd vdd pfet nfin=1
Xinv4n t4b t4 vss vss nfet nfin=1

* latch node buffers
* Both outputs sit low through reset, so the SR latch's state never loads one latch node more
* than the other.
Xbufn_p one latn vdd vdd pfet nfin=1
Xbufn_n one latn vss vss nfet nfin=1
Xbufp_p zero latp vdd vdd pfet nfin=1
Xbufp_n zero latp vss vss nfet nfin=1

* SR latch, holds the decision through reset
Xsa1 sa zero vdd vdd pfet nfin=1 dshared=1
Xsa2 out outb sa vdd pfet nfin=1 sshared=1
Xsa3 out zero vss vss nfet nfin=1
Xsa4 out outb vss vss nfet nfin=1
Xsb1 sb one vdd vdd pfet nfin=1 dshared=1
Xsb2 outb out sb vdd pfet nfin=1 sshared=1
Xsb3 outb one vss vss nfet nfin=1
Xsb4 outb out vss vss nfet nfin=1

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
