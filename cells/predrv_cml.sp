* predrv_cml: two-stage CML pre-driver for driver_cml and boost_cc
.subckt predrv_cml inp inn bal outp outn vbn vdd vss dv_in1p=0 dv_in1n=0 dv_in2p=0 dv_in2n=0
.include parasitics.inc

* first stage, 3.1 mA
* 115 ohm: 0.36 V swing at 3.1 mA
* The second stage must switch fully at ss. Its off side's leakage sets the driver gate's high
* level, and with pair mismatch that level differs between ones and zeros, which moves the
* driver's tail node and so the mission offset.
R1p mp vdd {115*rscale}
R1n mn vdd {115*rscale}
* 172 fins: about 15 fF a side with Miller and contacts on the mux output
N1p mn inp t1 vss nmos_lvt l=20n nfin=172 delvtrand={dv_in1p} asej={172*fin_area} adej={172*fin_area} psej={172*fin_perimeter} pdej={172*fin_perimeter}
N1n mp inn t1 vss nmos_lvt l=20n nfin=172 delvtrand={dv_in1n} asej={172*fin_area} adej={172*fin_area} psej={172*fin_perimeter} pdej={172*fin_perimeter}
* 347 fins: 3.1 mA at 9 uA a fin
N1t t1 tg1 vss vss nmos_lvt l=20n nfin=347 asej={347*fin_area} adej={347*fin_area} psej={347*fin_perimeter} pdej={347*fin_perimeter}

* second stage, 10 mA
* 30 ohm: 0.3 V swing at 10 mA. With junctions and contacts the driver gates and the slices
* come to about 200 fF a side, and 50 ohm then passed only three quarters of the swing to a
* 1010 bit centre at ss, which cost the slices more than a decibel at code 7.
R2p outp vdd {30*rscale}
R2n outn vdd {30*rscale}
* 1000 fins: 10 uA a fin keeps the tail out of triode, so the swing holds from -20 to 80 C
N2p outn mp t2 vss nmos_lvt l=20n nfin=1000 delvtrand={dv_in2p} asej={1000*fin_area} adej={1000*fin_area} psej={1000*fin_perimeter} pdej={1000*fin_perimeter}
N2n outp mn t2 vss nmos_lvt l=20n nfin=1000 delvtrand={dv_in2n} asej={1000*fin_area} adej={1000*fin_area} psej={1000*fin_perimeter} pdej={1000*fin_perimeter}
* 1112 fins: 10 mA at 9 uA a fin
N2t t2 vbn vss vss nmos_lvt l=20n nfin=1112 asej={1112*fin_area} adej={1112*fin_area} psej={1112*fin_perimeter} pdej={1112*fin_perimeter}

* balance
* With bal high the first tail is off, so both first-stage outputs sit at vdd and the
* second stage splits its current evenly. The PMOS shorts out what its offset leaves.
Npass1 vbn balb tg1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nppass1 vbn bal tg1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Noff1 tg1 bal vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Ctg1 tg1 vss {50f*cscale}
* 8 fins: under 1 kohm across the outputs, 0.1 fF of drain on each
Neq outp balb outn vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}

* bal inverter
Nbalp balb bal vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
Nbaln balb bal vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}

* contacts and local interconnect
Cc_t1 t1 vss {691*contact_ground*wire}
Cc_mn mn vss {(172*contact_ground+1000*gate_ground)*wire}
Cc_mp mp vss {(172*contact_ground+1000*gate_ground)*wire}
Cc_t2 t2 vss {3112*contact_ground*wire}
Cc_outn outn vss {1008*contact_ground*wire}
Cc_outp outp vss {1008*contact_ground*wire}
Cc_tg1 tg1 vss {(6*contact_ground+347*gate_ground)*wire}
Cc_vbn vbn vss {(4*contact_ground+1112*gate_ground)*wire}
Cc_balb balb vss {(4*contact_ground+10*gate_ground)*wire}
Cc_inp inp vss {172*gate_ground*wire}
Cc_inn inn vss {172*gate_ground*wire}
Cc_bal bal vss {8*gate_ground*wire}
Ccd_1p mn inp {172*contact_gate*wire}
Ccd_1n mp inn {172*contact_gate*wire}
Ccd_1t t1 tg1 {347*contact_gate*wire}
Ccd_2p outn mp {1000*contact_gate*wire}
Ccd_2n outp mn {1000*contact_gate*wire}
Ccd_2t t2 vbn {1112*contact_gate*wire}
Ccd_pass1 vbn balb {2*contact_gate*wire}
Ccd_ppass1 vbn bal {2*contact_gate*wire}
Ccd_off1 tg1 bal {2*contact_gate*wire}
Ccd_eq outp balb {8*contact_gate*wire}
Ccd_balp balb bal {2*contact_gate*wire}
Ccd_baln balb bal {2*contact_gate*wire}

* wire loads
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_bal bal vss {0.15f*wire}
Cw_balb balb vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_mp mp vss {0.15f*wire}
Cw_mn mn vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_tg1 tg1 vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends predrv_cml
