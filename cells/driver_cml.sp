* driver_cml: NMOS CML output driver with 50 ohm back-termination
.subckt driver_cml inp inn bal padp padn vbn vdd vss dv_swp=0 dv_swn=0
.include parasitics.inc

* back-termination
Rtp padp vdd {50*rscale}
Rtn padn vdd {50*rscale}

* switch pair
* 1100 fins: 6.5 mA at a Vgs near 0.39 V at ss lifts the tail node, so the tail's output
* conductance is lower. That conductance carries the pair's mismatch (and the pre-driver's)
* into the mission offset, which the trim can't see (DR13).
Xswp padn inp tail vss nfet nfin=1100 dvt={dv_swp}
Xswn padp inn tail vss nfet nfin=1100 dvt={dv_swn}

* tail
* 2072 fins at about 3 uA a fin keep vdssat near 0.12 V at ss, 55 mV below a tail at the
* vbn density, which is what holds 80 mV of margin at the boosted low level
Xtail tail tgate vss vss nfet nfin=2072

* local bias
* The tail gate comes from its own diode at the tail's density. The reference and both PMOS are
* stacked to cut their drain-voltage error, which otherwise spreads the tail current by 17%
* between ss and ff, against 8% for a tail on vbn. Each crossing dips the pair's common source,
* and the tail's overlap carries the dip onto its gate, so the diode runs at 16 times its first
* current (about 300 uA, some 250 ohm). The gate then recovers within a few UI, where a 4 kohm
* diode took 1.5 ns and let the tail current follow the transition density.
Xref pgate rgate rsrc vss nfet nfin=4 sshared=1
Xrefbot rsrc rgate vss vss nfet nfin=4 dshared=1
Xpdiode pgate pgate pdtop vdd pfet nfin=8 sshared=1
Xpdtop pdtop pgate vdd vdd pfet nfin=8 dshared=1
Xpmirror tgate pgate pmtop vdd pfet nfin=128 sshared=1
Xpmtop pmtop pgate vdd vdd pfet nfin=128 dshared=1
Xdiode tgate tgate vss vss nfet nfin=96
Ctgate tgate vss {100f*cscale}

* tail off while bal is high
Xpass vbn balb rgate vss nfet nfin=4
Xppass vbn bal rgate vdd pfet nfin=4
Xoff rgate bal vss vss nfet nfin=4
Xtoff tgate bal vss vss nfet nfin=4

* bal inverter
Xbalp balb bal vdd vdd pfet nfin=2
Xbaln balb bal vss vss nfet nfin=2

* wire loads
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_bal bal vss {0.15f*wire}
Cw_balb balb vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_tgate tgate vss {0.15f*wire}
Cw_rgate rgate vss {0.15f*wire}
Cw_rsrc rsrc vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_pdtop pdtop vss {0.15f*wire}
Cw_pmtop pmtop vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
* driver-to-pad route
Cw_padp padp vss {1f*wire}
Cw_padn padn vss {1f*wire}
.ends driver_cml
