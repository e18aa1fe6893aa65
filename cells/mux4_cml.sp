* mux4_cml: 4:1 CML mux with one shared tail
.subckt mux4_cml l0 l0b l1 l1b l2 l2b l3 l3b s0 s1 s2 s3 outp outn vbn vdd vss
+ dv_s0=0 dv_s1=0 dv_s2=0 dv_s3=0
+ dv_l0=0 dv_l0b=0 dv_l1=0 dv_l1b=0 dv_l2=0 dv_l2b=0 dv_l3=0 dv_l3b=0
.include parasitics.inc

* loads
* 125 ohm: 0.34 V each side at 2.7 mA (0.28 V at ss, where the tail gives 2.0 mA). The pre-driver
* is not limiting at the 1010's amplitude, so the mux swing sets the boost: at 0.24 V code 7 read
* 3.82 dB at ss, under the 4 dB it must reach.
Routp vdd outp {125*rscale}
Routn vdd outn {125*rscale}

* data switches
* 160 fins: four drains of 240 put about 57 fF of junction and contact on each output, and the
* output then reached only 0.2 V of its 0.25 V in a bit at ss. With select and data gates at vdd
* the smaller stack leaves the tail node near 0.12 V at ss, where the tail still holds its current.
* Each data gate is about 15 fF, and its driver must hold it near vdd while
* the branch turns on. A gate that sags lowers the tail node with it.
Xl0 outn l0 mid0 vss nfet nfin=160 dvt={dv_l0}
Xl0b outp l0b mid0 vss nfet nfin=160 dvt={dv_l0b}
Xl1 outn l1 mid1 vss nfet nfin=160 dvt={dv_l1}
Xl1b outp l1b mid1 vss nfet nfin=160 dvt={dv_l1b}
Xl2 outn l2 mid2 vss nfet nfin=160 dvt={dv_l2}
Xl2b outp l2b mid2 vss nfet nfin=160 dvt={dv_l2b}
Xl3 outn l3 mid3 vss nfet nfin=160 dvt={dv_l3}
Xl3b outp l3b mid3 vss nfet nfin=160 dvt={dv_l3b}

* select switches
* 200 fins: same stack, and the off gates sit 0.45 V below vdd. Fewer fins also speed the
* select edge, which sets how far pair offsets move the handovers.
Xs0 mid0 s0 tail vss nfet nfin=200 dvt={dv_s0}
Xs1 mid1 s1 tail vss nfet nfin=200 dvt={dv_s1}
Xs2 mid2 s2 tail vss nfet nfin=200 dvt={dv_s2}
Xs3 mid3 s3 tail vss nfet nfin=200 dvt={dv_s3}

* tail
* 300 fins: 2.7 mA at 9 uA a unit. At ss the stack leaves the tail node near 0.09 V, so more fins
* add little current there and slow the handovers with pair offsets.
Xtail tail vbn vss vss nfet nfin=300

* wire
Cw_l0 l0 vss {0.15f*wire}
Cw_l0b l0b vss {0.15f*wire}
Cw_l1 l1 vss {0.15f*wire}
Cw_l1b l1b vss {0.15f*wire}
Cw_l2 l2 vss {0.15f*wire}
Cw_l2b l2b vss {0.15f*wire}
Cw_l3 l3 vss {0.15f*wire}
Cw_l3b l3b vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_mid0 mid0 vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
Cw_mid3 mid3 vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
.ends mux4_cml
