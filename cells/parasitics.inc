* device parasitics, read inside every cell
* The kit's model cards carry no junction data, and BSIM-CMG then takes zero junction area, so
* every device line gives its junctions from its fins and the geometry below. BSIM-CMG's default
* CJS (5e-4 F/m2) and CJSWS (5e-10 F/m) apply.

* junction geometry
* Each source and drain is one diffusion strip nfin fin pitches (27 nm) wide and one contacted
* length (34 nm, the 54 nm gate pitch less the gate) long, with its sidewall along both long sides.
* A diffusion between two stacked devices of a cell, with nothing else on it, is shared and has no
* contact, so each of the two devices carries half its own junction there.
.param fin_area=9.18e-16 fin_perimeter=54n

* contacts and local interconnect, per fin, times wire
* From the kit's extracted INVx1_ASAP7_75t_L (3 + 3 fins): its output carries 0.113 fF to ground
* and 0.080 fF to its input, and its input 0.130 fF to ground, its coupling to the source contacts
* on the rails included. Each contacted diffusion node therefore gets contact_ground to vss, each
* drain off the rails contact_gate to its own gate, and each gate node gate_ground to vss. A source
* off the rails (a pair's tail) takes no coupling of its own, since gate_ground already holds it.
.param contact_ground=0.0188f contact_gate=0.0133f gate_ground=0.0217f
