* drain: the parts of a 100-fin NMOS drain's capacitance, from an AC run
* signoff supplies the models, temperature and corner parameters.

.include ../cells/parasitics.inc

* Three 100-fin devices, off, with the drain at half the supply: the bare model, the model with
* the cells' junctions, and the cells' own nfet primitive, which adds the contact estimate. The
* differences give the junction and the contact parts.
Vbare dbare 0 DC {vdd/2} AC 1
Vjunction djunction 0 DC {vdd/2} AC 1
Vcontact dcontact 0 DC {vdd/2} AC 1

Nbare dbare 0 0 0 nmos_lvt l=20n nfin=100
Njunction djunction 0 0 0 nmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter}
Xcontact dcontact 0 0 0 nfet nfin=100

.control
ac lin 1 1g 1g
let cbare = -imag(i(vbare))/(2*pi*1e9)
let cjunction = -imag(i(vjunction))/(2*pi*1e9)
let ccontact = -imag(i(vcontact))/(2*pi*1e9)
let overlap = cbare*1e15
let junction = (cjunction - cbare)*1e15
let contact = (ccontact - cjunction)*1e15
let total = ccontact*1e15
let per_fin = total*10
echo "drain_overlap_schematic_ff = $&overlap"
echo "drain_junction_schematic_ff = $&junction"
echo "drain_contact_schematic_ff = $&contact"
echo "drain_total_schematic_ff = $&total"
echo "drain_per_fin_schematic_af = $&per_fin"
.endc
.end
