* driver_cml: NMOS CML output driver with 50 ohm back-termination
.subckt driver_cml inp inn bal padp padn vbn vdd vss dv_swp=0 dv_swn=0

* back-termination
Rtp padp vdd {50*rscale}
Rtn padn vdd {50*rscale}

* switch pair
* 1100 fins: 6.5 mA at a Vgs near 0.39 V at ss lifts the tail node, so the tail's output
* conductance is lower. That conductance carries the pair's mismatch (and the pre-driver's)
* into the mission offset, which the trim can't see (DR13).
Nswp padn inp tail vss nmos_lvt l=20n nfin=1100 delvtrand={dv_swp}
Nswn padp inn tail vss nmos_lvt l=20n nfin=1100 delvtrand={dv_swn}

* tail
* 2072 fins at about 3 uA a fin keep vdssat near 0.12 V at ss, 55 mV below a tail at the
* vbn density, which is what holds 80 mV of margin at the boosted low level
Ntail tail tgate vss vss nmos_lvt l=20n nfin=2072

* local bias
* The tail gate comes from its own diode at a third of the vbn density. The reference and
* both PMOS are stacked to cut their drain-voltage error, which otherwise spreads the tail
* current by 17% between ss and ff, against 8% for a tail on vbn.
Nref pgate rgate rsrc vss nmos_lvt l=20n nfin=4
Nrefbot rsrc rgate vss vss nmos_lvt l=20n nfin=4
Npdiode pgate pgate pdtop vdd pmos_lvt l=20n nfin=8
Npdtop pdtop pgate vdd vdd pmos_lvt l=20n nfin=8
Npmirror tgate pgate pmtop vdd pmos_lvt l=20n nfin=8
Npmtop pmtop pgate vdd vdd pmos_lvt l=20n nfin=8
Ndiode tgate tgate vss vss nmos_lvt l=20n nfin=6
* holds the tail gate against drain kicks, since the diode is only about 4 kohm
Ctgate tgate vss {200f*cscale}

* tail off while bal is high
Npass vbn balb rgate vss nmos_lvt l=20n nfin=4
Nppass vbn bal rgate vdd pmos_lvt l=20n nfin=4
Noff rgate bal vss vss nmos_lvt l=20n nfin=4
Ntoff tgate bal vss vss nmos_lvt l=20n nfin=4

* bal inverter
Nbalp balb bal vdd vdd pmos_lvt l=20n nfin=2
Nbaln balb bal vss vss nmos_lvt l=20n nfin=2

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
