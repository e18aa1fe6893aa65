* databuf: two inverters that give a lane a sharp edge at the next flop
.subckt databuf a y vdd vss
.include parasitics.inc

* first inverter
* 3 fins: a light load on the ser2's 2-fin output stacks, whose edge is slow
Xa_p mid a vdd vdd pfet nfin=3
Xa_n mid a vss vss nfet nfin=3

* second inverter
* 6 fins: charges the flop's master node through its transmission gate
Xy_p y mid vdd vdd pfet nfin=6
Xy_n y mid vss vss nfet nfin=6

* wire load
Cw_a a vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends databuf
