* cells of stage_small
.subckt termination padp padn vdd vss
Rtp padp vdd 100
Rtn padn vdd 100
Cw_vdd vdd vss 1f
.ends termination

* 1 mA steered between the pads, and 10 uA of bias from vdd
.subckt tail inp inn padp padn vdd vss
Bp padp vss I=0.5m*(1+tanh((v(inp)-v(inn))/0.02))
Bn padn vss I=0.5m*(1-tanh((v(inp)-v(inn))/0.02))
Rbias vdd vss 70k
.ends tail

.subckt pad p vss
Cpad p vss 150f
.ends pad
