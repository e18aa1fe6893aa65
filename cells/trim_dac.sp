* trim_dac: sign-magnitude current DAC into the pads
.subckt trim_dac sign m0 m1 m2 m3 m4 m5 m6 padp padn vbn vdd vss
+ dv_signp=0 dv_signn=0 dv_src0=0 dv_src1=0 dv_src2=0 dv_src3=0 dv_src4=0 dv_src5=0 dv_src6=0
.include parasitics.inc

* binary sources, 5 fins per LSB: 50 uA at 10 uA a fin
Xsrc0 x0 vbn vss vss nfet nfin=5 dvt={dv_src0} dshared=1
Xsrc1 x1 vbn vss vss nfet nfin=10 dvt={dv_src1} dshared=1
Xsrc2 x2 vbn vss vss nfet nfin=20 dvt={dv_src2} dshared=1
Xsrc3 x3 vbn vss vss nfet nfin=40 dvt={dv_src3} dshared=1
Xsrc4 x4 vbn vss vss nfet nfin=80 dvt={dv_src4} dshared=1
Xsrc5 x5 vbn vss vss nfet nfin=160 dvt={dv_src5} dshared=1
Xsrc6 x6 vbn vss vss nfet nfin=320 dvt={dv_src6} dshared=1

* magnitude switches, as wide as their sources
Xmag0 common m0 x0 vss nfet nfin=5 sshared=1
Xmag1 common m1 x1 vss nfet nfin=10 sshared=1
Xmag2 common m2 x2 vss nfet nfin=20 sshared=1
Xmag3 common m3 x3 vss nfet nfin=40 sshared=1
Xmag4 common m4 x4 vss nfet nfin=80 sshared=1
Xmag5 common m5 x5 vss nfet nfin=160 sshared=1
Xmag6 common m6 x6 vss nfet nfin=320 sshared=1

* sign steering
* 200 fins: each fin is about 0.07 fF of drain on a pad. The trim has never used more than code
* 49 (2.45 mA), which leaves about 0.15 V across. Codes near full scale lose some current here,
* which only moves where a search ends.
Xsignp padp sign common vss nfet nfin=200 dvt={dv_signp}
Xsignn padn signb common vss nfet nfin=200 dvt={dv_signn}

* sign inverter
Xsinvp signb sign vdd vdd pfet nfin=4
Xsinvn signb sign vss vss nfet nfin=4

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
