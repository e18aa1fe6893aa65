* bias: NMOS mirror master for every CML tail
.subckt bias iref vbn vdd vss
.include parasitics.inc

* The line carries about 1.3 pF of tail gates, and a 50 uA diode left it near 2 kohm, so a
* tail's kick took 2.6 ns to go. The line is now driven by a diode at 16 times the reference, about
* 130 ohm, whose current comes through a PMOS mirror. The master's gate sits on the line and its
* drain on iref closes a loop around that mirror, so vbn stays the master's Vgs at 10 uA a fin
* whatever the mirror's ratio does over the corners.

* master, 10 uA a fin
Nmaster iref vbn vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter}
* dominant pole of the loop, about 2.5 Grad/s, under half the line's own pole
Cdec iref vss {200f*cscale}

* copy and PMOS mirror
Ncopy pgate iref vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter}
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter}
Npmirror vbn pgate vdd vdd pmos_lvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perimeter} pdej={128*fin_perimeter}

* line driver at the master's density
Nline vbn vbn vss vss nmos_lvt l=20n nfin=80 asej={80*fin_area} adej={80*fin_area} psej={80*fin_perimeter} pdej={80*fin_perimeter}

* contacts and local interconnect
Cc_iref iref vss {(5*contact_ground+6*gate_ground)*wire}
Cc_pgate pgate vss {(14*contact_ground+136*gate_ground)*wire}
Cc_vbn vbn vss {(208*contact_ground+85*gate_ground)*wire}
Ccd_master iref vbn {5*contact_gate*wire}
Ccd_copy pgate iref {6*contact_gate*wire}
Ccd_pmirror vbn pgate {128*contact_gate*wire}

* wire loads
Cw_iref iref vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
.ends bias
