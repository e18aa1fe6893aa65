* device primitives and their parasitics, read inside every cell
* The kit's model cards carry no junction data, and BSIM-CMG then takes zero junction area, so
* every transistor is an nfet or pfet below, which gives its junctions from its fins and the
* geometry below and adds its contact estimates. BSIM-CMG's default CJS (5e-4 F/m2) and CJSWS
* (5e-10 F/m) apply.

* junction geometry
* Each source and drain is one diffusion strip nfin fin pitches (27 nm) wide and one contacted
* length (34 nm, the 54 nm gate pitch less the gate) long, with its sidewall along both long sides.
* A diffusion between two stacked devices of a cell, with nothing else on it, is shared and has no
* contact, so each of the two devices carries half its own junction there (dshared or sshared = 1).
.param fin_area=9.18e-16 fin_perimeter=54n

* contacts and local interconnect, per fin, times wire
* From the kit's extracted INVx1_ASAP7_75t_L (3 + 3 fins): its output carries 0.113 fF to ground
* and 0.080 fF to its input, and its input 0.130 fF to ground, its coupling to the source contacts
* on the rails included. Each contacted diffusion therefore gets contact_ground to ground, each
* contacted drain contact_gate to its own gate, and each gate gate_ground to ground. A source takes
* no coupling to the gate of its own, since gate_ground already holds it. On a rail these
* capacitors sit on an ideal supply and do nothing.
.param contact_ground=0.0188f contact_gate=0.0133f gate_ground=0.0217f

* nfin fins, dvt the threshold offset (delvtrand, volts, positive lowers the threshold)
.subckt nfet d g s b nfin=1 dvt=0 dshared=0 sshared=0
Ndevice d g s b nmos_lvt l=20n nfin={nfin} delvtrand={dvt}
+ adej={nfin*fin_area*(1-dshared/2)} pdej={nfin*fin_perimeter*(1-dshared/2)}
+ asej={nfin*fin_area*(1-sshared/2)} psej={nfin*fin_perimeter*(1-sshared/2)}
Cdrain d 0 {nfin*contact_ground*wire*(1-dshared)}
Csource s 0 {nfin*contact_ground*wire*(1-sshared)}
Cgate g 0 {nfin*gate_ground*wire}
Cdrain_gate d g {nfin*contact_gate*wire*(1-dshared)}
.ends nfet

.subckt pfet d g s b nfin=1 dvt=0 dshared=0 sshared=0
Ndevice d g s b pmos_lvt l=20n nfin={nfin} delvtrand={dvt}
+ adej={nfin*fin_area*(1-dshared/2)} pdej={nfin*fin_perimeter*(1-dshared/2)}
+ asej={nfin*fin_area*(1-sshared/2)} psej={nfin*fin_perimeter*(1-sshared/2)}
Cdrain d 0 {nfin*contact_ground*wire*(1-dshared)}
Csource s 0 {nfin*contact_ground*wire*(1-sshared)}
Cgate g 0 {nfin*gate_ground*wire}
Cdrain_gate d g {nfin*contact_gate*wire*(1-dshared)}
.ends pfet
