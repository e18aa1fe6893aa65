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
Nswp padn inp tail vss nmos_lvt l=20n nfin=1100 delvtrand={dv_swp} asej={1100*fin_area} adej={1100*fin_area} psej={1100*fin_perimeter} pdej={1100*fin_perimeter}
Nswn padp inn tail vss nmos_lvt l=20n nfin=1100 delvtrand={dv_swn} asej={1100*fin_area} adej={1100*fin_area} psej={1100*fin_perimeter} pdej={1100*fin_perimeter}

* tail
* 2072 fins at about 3 uA a fin keep vdssat near 0.12 V at ss, 55 mV below a tail at the
* vbn density, which is what holds 80 mV of margin at the boosted low level
Ntail tail tgate vss vss nmos_lvt l=20n nfin=2072 asej={2072*fin_area} adej={2072*fin_area} psej={2072*fin_perimeter} pdej={2072*fin_perimeter}

* local bias
* The tail gate comes from its own diode at the tail's density. The reference and both PMOS are
* stacked to cut their drain-voltage error, which otherwise spreads the tail current by 17%
* between ss and ff, against 8% for a tail on vbn. Each crossing dips the pair's common source,
* and the tail's overlap carries the dip onto its gate, so the diode runs at 16 times its first
* current (about 300 uA, some 250 ohm). The gate then recovers within a few UI, where a 4 kohm
* diode took 1.5 ns and let the tail current follow the transition density.
Nref pgate rgate rsrc vss nmos_lvt l=20n nfin=4 asej={2*fin_area} adej={4*fin_area} psej={2*fin_perimeter} pdej={4*fin_perimeter}
Nrefbot rsrc rgate vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={2*fin_area} psej={4*fin_perimeter} pdej={2*fin_perimeter}
Npdiode pgate pgate pdtop vdd pmos_lvt l=20n nfin=8 asej={4*fin_area} adej={8*fin_area} psej={4*fin_perimeter} pdej={8*fin_perimeter}
Npdtop pdtop pgate vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={4*fin_area} psej={8*fin_perimeter} pdej={4*fin_perimeter}
Npmirror tgate pgate pmtop vdd pmos_lvt l=20n nfin=128 asej={64*fin_area} adej={128*fin_area} psej={64*fin_perimeter} pdej={128*fin_perimeter}
Npmtop pmtop pgate vdd vdd pmos_lvt l=20n nfin=128 asej={128*fin_area} adej={64*fin_area} psej={128*fin_perimeter} pdej={64*fin_perimeter}
Ndiode tgate tgate vss vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perimeter} pdej={96*fin_perimeter}
Ctgate tgate vss {100f*cscale}

* tail off while bal is high
Npass vbn balb rgate vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nppass vbn bal rgate vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Noff rgate bal vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Ntoff tgate bal vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* bal inverter
Nbalp balb bal vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nbaln balb bal vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* contacts and local interconnect
Cc_tail tail vss {4272*contact_ground*wire}
Cc_padn padn vss {1100*contact_ground*wire}
Cc_padp padp vss {1100*contact_ground*wire}
Cc_pgate pgate vss {(12*contact_ground+272*gate_ground)*wire}
Cc_tgate tgate vss {(228*contact_ground+2168*gate_ground)*wire}
Cc_rgate rgate vss {(12*contact_ground+8*gate_ground)*wire}
Cc_vbn vbn vss {8*contact_ground*wire}
Cc_balb balb vss {(4*contact_ground+4*gate_ground)*wire}
Cc_inp inp vss {1100*gate_ground*wire}
Cc_inn inn vss {1100*gate_ground*wire}
Cc_bal bal vss {16*gate_ground*wire}
Ccd_swp padn inp {1100*contact_gate*wire}
Ccd_swn padp inn {1100*contact_gate*wire}
Ccd_tail tail tgate {2072*contact_gate*wire}
Ccd_ref pgate rgate {4*contact_gate*wire}
Ccd_pmirror tgate pgate {128*contact_gate*wire}
Ccd_pass vbn balb {4*contact_gate*wire}
Ccd_ppass vbn bal {4*contact_gate*wire}
Ccd_off rgate bal {4*contact_gate*wire}
Ccd_toff tgate bal {4*contact_gate*wire}
Ccd_balp balb bal {2*contact_gate*wire}
Ccd_baln balb bal {2*contact_gate*wire}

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
