* stage_small: a steered tail that sinks from the pads, a back-termination, pads and route capacitors on vss
.subckt stage_small inp inn padp padn
+ vdd vss

Xdrv padp padn vdd vss termination
Xtail inp inn padp padn vdd vss tail
Xpadp padp vss pad
Xpadn padn vss pad

Cw_padp padp vss 1f
Cw_padn padn vss 1f
.ends stage_small
