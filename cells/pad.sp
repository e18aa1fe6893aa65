* pad: bond pad and ESD capacitance
.subckt pad p vss
Cpad p vss {150f*cscale}
.ends pad
