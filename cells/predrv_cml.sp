* predrv_cml: two-stage CML pre-driver for driver_cml and boost_cc
.subckt predrv_cml inp inn bal outp outn pref vdd vss dv_in1p=0 dv_in1n=0 dv_in2p=0 dv_in2n=0
.include parasitics.inc

* tail bias, mirrored from the driver's reference (pref)
* 88 stacked PMOS fins carry 11 times the reference's 8 into a 24-fin diode, about 9 uA a fin,
* the tails' density, so both tails are a ratio of fins to the driver's tail.
Xpleg vbp pref pltop vdd pfet nfin=88 sshared=1
Xpltop pltop pref vdd vdd pfet nfin=88 dshared=1
Xpdiode vbp vbp vss vss nfet nfin=24
* holds vbp against the tails' kicks
Cvbp vbp vss {100f*cscale}

* first stage, 140 ohm at 3.1 mA
* 0.43 V of swing steers the second stage's pair further at ss with fast passives, where the
* swing is 15% low: with 115 ohm code 0 there read -1.16 dB, with 140 ohm -0.99 dB (600-fin pair,
* driver bench design runs). Its load and the second stage's 650-fin pair, whose
* contacts and Miller-multiplied overlap load it, keep the pole under 20 ps at ss with doubled wire
* loads (19 ps; 28 ps on the 1000-fin pair of the first cut, DR29).
R1p mp vdd {140*rscale}
R1n mn vdd {140*rscale}
* 172 fins: about 15 fF a side with Miller and contacts on the mux output
X1p mn inp t1 vss nfet nfin=172 dvt={dv_in1p}
X1n mp inn t1 vss nfet nfin=172 dvt={dv_in1n}
* 347 fins at 9 uA a fin, on vbp through the bal switch
X1t t1 tg1 vss vss nfet nfin=347

* second stage, 38 ohm at 8.6 mA
* 0.33 V swing into the driver's switches and the slices' coupling capacitors. The second stage
* must switch fully at ss: its off side's leakage sets the driver gate's high level, and with
* pair mismatch that level differs between ones and zeros, which moves the driver's tail node
* and so the mission offset.
R2p outp vdd {38*rscale}
R2n outn vdd {38*rscale}
* 650 fins: about 13 uA a fin, switched fully by the first stage's swing
X2p outn mp t2 vss nfet nfin=650 dvt={dv_in2p}
X2n outp mn t2 vss nfet nfin=650 dvt={dv_in2n}
* 955 fins at 9 uA a fin, 38 times the line's diode
X2t t2 vbp vss vss nfet nfin=955

* balance
* With bal high the first tail is off, so both first-stage outputs sit at vdd and the
* second stage splits its current evenly. The PMOS shorts out what its offset leaves.
Xpass1 vbp balb tg1 vss nfet nfin=2
Xppass1 vbp bal tg1 vdd pfet nfin=2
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
Cw_vbp vbp vss {0.15f*wire}
Cw_pltop pltop vss {0.15f*wire}
Cw_pref pref vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends predrv_cml
