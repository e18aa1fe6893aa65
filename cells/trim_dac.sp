* trim_dac: sign-magnitude current DAC into the pads
.subckt trim_dac sign m0 m1 m2 m3 m4 m5 m6 padp padn vbn vdd vss
+ dv_signp=0 dv_signn=0 dv_src0=0 dv_src1=0 dv_src2=0 dv_src3=0 dv_src4=0 dv_src5=0 dv_src6=0

* binary sources, 5 fins per LSB: 50 uA at 10 uA a fin
Nsrc0 x0 vbn vss vss nmos_lvt l=20n nfin=5 delvtrand={dv_src0}
Nsrc1 x1 vbn vss vss nmos_lvt l=20n nfin=10 delvtrand={dv_src1}
Nsrc2 x2 vbn vss vss nmos_lvt l=20n nfin=20 delvtrand={dv_src2}
Nsrc3 x3 vbn vss vss nmos_lvt l=20n nfin=40 delvtrand={dv_src3}
Nsrc4 x4 vbn vss vss nmos_lvt l=20n nfin=80 delvtrand={dv_src4}
Nsrc5 x5 vbn vss vss nmos_lvt l=20n nfin=160 delvtrand={dv_src5}
Nsrc6 x6 vbn vss vss nmos_lvt l=20n nfin=320 delvtrand={dv_src6}

* magnitude switches, as wide as their sources
Nmag0 common m0 x0 vss nmos_lvt l=20n nfin=5
Nmag1 common m1 x1 vss nmos_lvt l=20n nfin=10
Nmag2 common m2 x2 vss nmos_lvt l=20n nfin=20
Nmag3 common m3 x3 vss nmos_lvt l=20n nfin=40
Nmag4 common m4 x4 vss nmos_lvt l=20n nfin=80
Nmag5 common m5 x5 vss nmos_lvt l=20n nfin=160
Nmag6 common m6 x6 vss nmos_lvt l=20n nfin=320

* sign steering
* 480 fins: full scale with about 0.15 V across, still only 5 fF of drain on each pad
Nsignp padp sign common vss nmos_lvt l=20n nfin=480 delvtrand={dv_signp}
Nsignn padn signb common vss nmos_lvt l=20n nfin=480 delvtrand={dv_signn}

* sign inverter
Nsinvp signb sign vdd vdd pmos_lvt l=20n nfin=4
Nsinvn signb sign vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_sign sign vss {0.15f*wire}
Cw_signb signb vss {0.15f*wire}
Cw_m0 m0 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
Cw_m4 m4 vss {0.15f*wire}
Cw_m5 m5 vss {0.15f*wire}
Cw_m6 m6 vss {0.15f*wire}
Cw_x0 x0 vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_x4 x4 vss {0.15f*wire}
Cw_x5 x5 vss {0.15f*wire}
Cw_x6 x6 vss {0.15f*wire}
Cw_common common vss {0.15f*wire}
Cw_padp padp vss {0.15f*wire}
Cw_padn padn vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
.ends trim_dac
