* bias: NMOS mirror master for every CML tail
.subckt bias iref vbn vdd vss
.include parasitics.inc

* The line carries about 1.3 pF of tail gates, and a 50 uA diode left it near 2 kohm, so a
* tail's kick took 2.6 ns to go. The line is now driven by a diode at 16 times the reference, about
* 130 ohm, whose current comes through a PMOS mirror. The master's gate sits on the line and its
* drain on iref closes a loop around that mirror, so vbn stays the master's Vgs at 10 uA a fin
* whatever the mirror's ratio does over the corners.

* master, 10 uA a fin
Xmaster iref vbn vss vss nfet nfin=5
* dominant pole of the loop, about 2.5 Grad/s, under half the line's own pole
Cdec iref vss {200f*cscale}

* copy and PMOS mirror
Xcopy pgate iref vss vss nfet nfin=6
Xpdiode pgate pgate vdd vdd pfet nfin=8
Xpmirror vbn pgate vdd vdd pfet nfin=128

* line driver at the master's density
Xline vbn vbn vss vss nfet nfin=80

* wire loads
Cw_iref iref vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
.ends bias
