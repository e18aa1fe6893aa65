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
X1p mn inp t1 vss nfet nfin=172 dvt={dv_in1p}
X1n mp inn t1 vss nfet nfin=172 dvt={dv_in1n}
* 347 fins: 3.1 mA at 9 uA a fin
X1t t1 tg1 vss vss nfet nfin=347

* second stage, 10 mA
* 30 ohm: 0.3 V swing at 10 mA. With junctions and contacts the driver gates and the slices
* come to about 200 fF a side, and 50 ohm then passed only three quarters of the swing to a
* 1010 bit centre at ss, which cost the slices more than a decibel at code 7.
R2p outp vdd {30*rscale}
R2n outn vdd {30*rscale}
* 1000 fins: 10 uA a fin keeps the tail out of triode, so the swing holds from -20 to 80 C
X2p outn mp t2 vss nfet nfin=1000 dvt={dv_in2p}
X2n outp mn t2 vss nfet nfin=1000 dvt={dv_in2n}
* 1112 fins: 10 mA at 9 uA a fin
X2t t2 vbn vss vss nfet nfin=1112

* balance
* With bal high the first tail is off, so both first-stage outputs sit at vdd and the
* second stage splits its current evenly. The PMOS shorts out what its offset leaves.
Xpass1 vbn balb tg1 vss nfet nfin=2
Xppass1 vbn bal tg1 vdd pfet nfin=2
Xoff1 tg1 bal vss vss nfet nfin=2
Ctg1 tg1 vss {50f*cscale}
* 8 fins: under 1 kohm across the outputs, 0.1 fF of drain on each
Xeq outp balb outn vdd pfet nfin=8

* bal inverter
Xbalp balb bal vdd vdd pfet nfin=2
Xbaln balb bal vss vss nfet nfin=2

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
