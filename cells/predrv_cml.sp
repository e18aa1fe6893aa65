* predrv_cml: two-stage CML pre-driver for driver_cml and boost_cc
.subckt predrv_cml inp inn bal outp outn vbn vdd vss dv_in1p=0 dv_in1n=0 dv_in2p=0 dv_in2n=0
.include parasitics.inc

* first stage, 2 mA
* 180 ohm: 0.36 V swing at 2 mA
* The second stage must switch fully at ss. Its off side's leakage sets the driver gate's high
* level, and with pair mismatch that level differs between ones and zeros, which moves the
* driver's tail node and so the mission offset.
R1p mp vdd {180*rscale}
R1n mn vdd {180*rscale}
* 110 fins: about 6 fF a side with Miller, the mux load budget
N1p mn inp t1 vss nmos_lvt l=20n nfin=110 delvtrand={dv_in1p} asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter}
N1n mp inn t1 vss nmos_lvt l=20n nfin=110 delvtrand={dv_in1n} asej={110*fin_area} adej={110*fin_area} psej={110*fin_perimeter} pdej={110*fin_perimeter}
* 222 fins: 2 mA at 9 uA a fin
N1t t1 tg1 vss vss nmos_lvt l=20n nfin=222 asej={222*fin_area} adej={222*fin_area} psej={222*fin_perimeter} pdej={222*fin_perimeter}

* second stage, 6 mA
* 50 ohm: 0.3 V swing at 6 mA. The driver gates and the coupling capacitors come to
* about 110 fF a side, so tau stays near 6 ps at ss and the swing holds over temperature.
R2p outp vdd {50*rscale}
R2n outn vdd {50*rscale}
* 600 fins: 10 uA a fin keeps the tail out of triode, so the swing holds from -20 to 80 C
N2p outn mp t2 vss nmos_lvt l=20n nfin=600 delvtrand={dv_in2p} asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter}
N2n outp mn t2 vss nmos_lvt l=20n nfin=600 delvtrand={dv_in2n} asej={600*fin_area} adej={600*fin_area} psej={600*fin_perimeter} pdej={600*fin_perimeter}
* 667 fins: 6 mA at 9 uA a fin
N2t t2 vbn vss vss nmos_lvt l=20n nfin=667 asej={667*fin_area} adej={667*fin_area} psej={667*fin_perimeter} pdej={667*fin_perimeter}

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
Cc_t1 t1 vss {442*contact_ground*wire}
Cc_mn mn vss {(110*contact_ground+600*gate_ground)*wire}
Cc_mp mp vss {(110*contact_ground+600*gate_ground)*wire}
Cc_t2 t2 vss {1867*contact_ground*wire}
Cc_outn outn vss {608*contact_ground*wire}
Cc_outp outp vss {608*contact_ground*wire}
Cc_tg1 tg1 vss {(6*contact_ground+222*gate_ground)*wire}
Cc_vbn vbn vss {(4*contact_ground+667*gate_ground)*wire}
Cc_balb balb vss {(4*contact_ground+10*gate_ground)*wire}
Cc_inp inp vss {110*gate_ground*wire}
Cc_inn inn vss {110*gate_ground*wire}
Cc_bal bal vss {8*gate_ground*wire}
Ccd_1p mn inp {110*contact_gate*wire}
Ccd_1n mp inn {110*contact_gate*wire}
Ccd_1t t1 tg1 {222*contact_gate*wire}
Ccd_2p outn mp {600*contact_gate*wire}
Ccd_2n outp mn {600*contact_gate*wire}
Ccd_2t t2 vbn {667*contact_gate*wire}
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
