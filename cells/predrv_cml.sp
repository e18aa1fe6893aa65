* predrv_cml: two-stage CML pre-driver for driver_cml and boost_cc
.subckt predrv_cml inp inn bal outp outn vbn vdd vss dv_in1p=0 dv_in1n=0 dv_in2p=0 dv_in2n=0

* first stage, 2 mA
* 180 ohm: 0.36 V swing at 2 mA
* The second stage must switch fully at ss. Its off side's leakage sets the driver gate's high
* level, and with pair mismatch that level differs between ones and zeros, which moves the
* driver's tail node and so the mission offset.
R1p mp vdd {180*rscale}
R1n mn vdd {180*rscale}
* 110 fins: about 6 fF a side with Miller, the mux load budget
N1p mn inp t1 vss nmos_lvt l=20n nfin=110 delvtrand={dv_in1p}
N1n mp inn t1 vss nmos_lvt l=20n nfin=110 delvtrand={dv_in1n}
* 222 fins: 2 mA at 9 uA a fin
N1t t1 tg1 vss vss nmos_lvt l=20n nfin=222

* second stage, 6 mA
* 50 ohm: 0.3 V swing at 6 mA. The driver gates and the coupling capacitors come to
* about 110 fF a side, so tau stays near 6 ps at ss and the swing holds over temperature.
R2p outp vdd {50*rscale}
R2n outn vdd {50*rscale}
* 600 fins: 10 uA a fin keeps the tail out of triode, so the swing holds from -20 to 80 C
N2p outn mp t2 vss nmos_lvt l=20n nfin=600 delvtrand={dv_in2p}
N2n outp mn t2 vss nmos_lvt l=20n nfin=600 delvtrand={dv_in2n}
* 667 fins: 6 mA at 9 uA a fin
N2t t2 vbn vss vss nmos_lvt l=20n nfin=667

* balance
* With bal high the first tail is off, so both first-stage outputs sit at vdd and the
* second stage splits its current evenly. The PMOS shorts out what its offset leaves.
Npass1 vbn balb tg1 vss nmos_lvt l=20n nfin=2
Nppass1 vbn bal tg1 vdd pmos_lvt l=20n nfin=2
Noff1 tg1 bal vss vss nmos_lvt l=20n nfin=2
Ctg1 tg1 vss {50f*cscale}
* 8 fins: under 1 kohm across the outputs, 0.1 fF of drain on each
Neq outp balb outn vdd pmos_lvt l=20n nfin=8

* bal inverter
Nbalp balb bal vdd vdd pmos_lvt l=20n nfin=2
Nbaln balb bal vss vss nmos_lvt l=20n nfin=2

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
