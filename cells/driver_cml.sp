* driver_cml: NMOS CML output driver with 50 ohm back-termination
.subckt driver_cml inp inn bal padp padn vbn vdd vss dv_swp=0 dv_swn=0

* back-termination
Rtp padp vdd {50*rscale}
Rtn padn vdd {50*rscale}

* switch pair
* 720 fins: 6.5 mA at a Vgs near 0.42 V, so the tail stays out of triode
Nswp padn inp tail vss nmos_lvt l=20n nfin=720 delvtrand={dv_swp}
Nswn padp inn tail vss nmos_lvt l=20n nfin=720 delvtrand={dv_swn}

* tail
* 720 fins: 6.5 mA at 9 uA a fin
Ntail tail tgate vss vss nmos_lvt l=20n nfin=720

* tail gate follows vbn in mission and is grounded while bal is high
Npass vbn balb tgate vss nmos_lvt l=20n nfin=4
Nppass vbn bal tgate vdd pmos_lvt l=20n nfin=4
Noff tgate bal vss vss nmos_lvt l=20n nfin=4
* holds the tail gate against drain kicks through the switched pass gate
Ctgate tgate vss {200f*cscale}

* bal inverter
Nbalp balb bal vdd vdd pmos_lvt l=20n nfin=2
Nbaln balb bal vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_bal bal vss {0.15f*wire}
Cw_balb balb vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_tgate tgate vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
* driver-to-pad route
Cw_padp padp vss {1f*wire}
Cw_padn padn vss {1f*wire}
.ends driver_cml
