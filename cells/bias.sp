* bias: NMOS mirror master for every CML tail
.subckt bias iref vbn vdd vss
.include parasitics.inc
* diode master, 10 uA a fin, so a unit tail (nfin=1 at vbn) carries about 9 uA at 0.2 V
Nmaster iref iref vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter}
* decoupling keeps tail edges off the shared gate line
Cdec iref vss {200f*cscale}
Rdist iref vbn {200*rscale}
Cvbn vbn vss {100f*cscale}
Cw_iref iref vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}

* contacts and local interconnect
Cc_iref iref vss {(5*contact_ground+5*gate_ground)*wire}
.ends bias
