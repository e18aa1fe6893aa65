* trim_dac: sign-magnitude current DAC into the pads
.subckt trim_dac sign m0 m1 m2 m3 m4 m5 m6 padp padn vbn vdd vss
+ dv_signp=0 dv_signn=0 dv_src0=0 dv_src1=0 dv_src2=0 dv_src3=0 dv_src4=0 dv_src5=0 dv_src6=0
.include parasitics.inc

* binary sources, 5 fins per LSB: 50 uA at 10 uA a fin
Nsrc0 x0 vbn vss vss nmos_lvt l=20n nfin=5 delvtrand={dv_src0} asej={5*fin_area} adej={2.5*fin_area} psej={5*fin_perimeter} pdej={2.5*fin_perimeter}
Nsrc1 x1 vbn vss vss nmos_lvt l=20n nfin=10 delvtrand={dv_src1} asej={10*fin_area} adej={5*fin_area} psej={10*fin_perimeter} pdej={5*fin_perimeter}
Nsrc2 x2 vbn vss vss nmos_lvt l=20n nfin=20 delvtrand={dv_src2} asej={20*fin_area} adej={10*fin_area} psej={20*fin_perimeter} pdej={10*fin_perimeter}
Nsrc3 x3 vbn vss vss nmos_lvt l=20n nfin=40 delvtrand={dv_src3} asej={40*fin_area} adej={20*fin_area} psej={40*fin_perimeter} pdej={20*fin_perimeter}
Nsrc4 x4 vbn vss vss nmos_lvt l=20n nfin=80 delvtrand={dv_src4} asej={80*fin_area} adej={40*fin_area} psej={80*fin_perimeter} pdej={40*fin_perimeter}
Nsrc5 x5 vbn vss vss nmos_lvt l=20n nfin=160 delvtrand={dv_src5} asej={160*fin_area} adej={80*fin_area} psej={160*fin_perimeter} pdej={80*fin_perimeter}
Nsrc6 x6 vbn vss vss nmos_lvt l=20n nfin=320 delvtrand={dv_src6} asej={320*fin_area} adej={160*fin_area} psej={320*fin_perimeter} pdej={160*fin_perimeter}

* magnitude switches, as wide as their sources
Nmag0 common m0 x0 vss nmos_lvt l=20n nfin=5 asej={2.5*fin_area} adej={5*fin_area} psej={2.5*fin_perimeter} pdej={5*fin_perimeter}
Nmag1 common m1 x1 vss nmos_lvt l=20n nfin=10 asej={5*fin_area} adej={10*fin_area} psej={5*fin_perimeter} pdej={10*fin_perimeter}
Nmag2 common m2 x2 vss nmos_lvt l=20n nfin=20 asej={10*fin_area} adej={20*fin_area} psej={10*fin_perimeter} pdej={20*fin_perimeter}
Nmag3 common m3 x3 vss nmos_lvt l=20n nfin=40 asej={20*fin_area} adej={40*fin_area} psej={20*fin_perimeter} pdej={40*fin_perimeter}
Nmag4 common m4 x4 vss nmos_lvt l=20n nfin=80 asej={40*fin_area} adej={80*fin_area} psej={40*fin_perimeter} pdej={80*fin_perimeter}
Nmag5 common m5 x5 vss nmos_lvt l=20n nfin=160 asej={80*fin_area} adej={160*fin_area} psej={80*fin_perimeter} pdej={160*fin_perimeter}
Nmag6 common m6 x6 vss nmos_lvt l=20n nfin=320 asej={160*fin_area} adej={320*fin_area} psej={160*fin_perimeter} pdej={320*fin_perimeter}

* sign steering
* 200 fins: each fin is about 0.07 fF of drain on a pad. The trim has never used more than code
* 49 (2.45 mA), which leaves about 0.15 V across. Codes near full scale lose some current here,
* which only moves where a search ends.
Nsignp padp sign common vss nmos_lvt l=20n nfin=200 delvtrand={dv_signp} asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter}
Nsignn padn signb common vss nmos_lvt l=20n nfin=200 delvtrand={dv_signn} asej={200*fin_area} adej={200*fin_area} psej={200*fin_perimeter} pdej={200*fin_perimeter}

* sign inverter
Nsinvp signb sign vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}
Nsinvn signb sign vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}

* contacts and local interconnect
Cc_common common vss {1035*contact_ground*wire}
Cc_padp padp vss {200*contact_ground*wire}
Cc_padn padn vss {200*contact_ground*wire}
Cc_signb signb vss {(8*contact_ground+200*gate_ground)*wire}
Cc_vbn vbn vss {635*gate_ground*wire}
Cc_m0 m0 vss {5*gate_ground*wire}
Cc_m1 m1 vss {10*gate_ground*wire}
Cc_m2 m2 vss {20*gate_ground*wire}
Cc_m3 m3 vss {40*gate_ground*wire}
Cc_m4 m4 vss {80*gate_ground*wire}
Cc_m5 m5 vss {160*gate_ground*wire}
Cc_m6 m6 vss {320*gate_ground*wire}
Cc_sign sign vss {208*gate_ground*wire}
Ccd_mag0 common m0 {5*contact_gate*wire}
Ccd_mag1 common m1 {10*contact_gate*wire}
Ccd_mag2 common m2 {20*contact_gate*wire}
Ccd_mag3 common m3 {40*contact_gate*wire}
Ccd_mag4 common m4 {80*contact_gate*wire}
Ccd_mag5 common m5 {160*contact_gate*wire}
Ccd_mag6 common m6 {320*contact_gate*wire}
Ccd_signp padp sign {200*contact_gate*wire}
Ccd_signn padn signb {200*contact_gate*wire}
Ccd_sinvp signb sign {4*contact_gate*wire}
Ccd_sinvn signb sign {4*contact_gate*wire}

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
