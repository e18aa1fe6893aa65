* driver_cml: NMOS CML output driver with 50 ohm back-termination
.subckt driver_cml inp inn bal padp padn pref vbn vdd vss dv_swp=0 dv_swn=0
.include parasitics.inc

* back-termination
Rtp padp vdd {50*rscale}
Rtn padn vdd {50*rscale}

* switch pair
* 1050 fins, about 6 uA a fin. The pair must steer its whole tail on the 1010's gate swing at the
* slow corners with fast passives, where the pre-driver's swing is 15% low: 650 fins left code 0
* at -1.16 dB there against +0.16 dB at ff, a spread that seven steps of 0.8 dB can't span (doc,
* design failures). More fins also lift the tail node, which holds the tail 80 mV above
* saturation at the boosted low pad at ss with the worst trim current. Each fin on a pad is about
* 0.06 fF with its junction and contacts, and each gate fin loads the pre-driver (DR28).
Xswp padn inp tail vss nfet nfin=1050 dvt={dv_swp}
Xswn padp inn tail vss nfet nfin=1050 dvt={dv_swn}

* tail
* 1200 fins at about 5 uA a fin. Its drain and the switches' sources form the tail node, whose
* charge after each crossing flows through the switch that turns on: 4144 fins lifted code 0 at ff
* by 0.13 dB over 2072, so the tail is no wider than the tail margin needs.
Xtail tail tgate vss vss nfet nfin=1200

* local bias and the output stage's reference
* pref is the gate of the reference's PMOS diode. The pre-driver and the boost slices mirror their
* tails from it, so every tail of the output stage is a ratio of fins to this one reference, and
* it stays on while bal is high; only the driver's own leg is switched off then.
* The tail gate comes from its own diode at the tail's density (56 fins, 1/21.4 of the tail).
* The reference and both PMOS are stacked to cut their drain-voltage error, which otherwise spreads
* the tail current by 17% between ss and ff, against 8% for a tail on vbn. Each crossing dips the pair's common source,
* and the tail's overlap carries the dip onto its gate, so the diode runs at 16 times its first
* current (about 300 uA, some 250 ohm). The gate then recovers within a few UI, where a 4 kohm
* diode took 1.5 ns and let the tail current follow the transition density.
Xref pref vbn rsrc vss nfet nfin=4 sshared=1
Xrefbot rsrc vbn vss vss nfet nfin=4 dshared=1
Xpdiode pref pref pdtop vdd pfet nfin=8 sshared=1
Xpdtop pdtop pref vdd vdd pfet nfin=8 dshared=1
Xpmirror pmd pref pmtop vdd pfet nfin=128 sshared=1
Xpmtop pmtop pref vdd vdd pfet nfin=128 dshared=1
* the leg's switch, off while bal is high; 64 fins drop about 10 mV
Xpsw tgate bal pmd vdd pfet nfin=64
Xdiode tgate tgate vss vss nfet nfin=56
Ctgate tgate vss {100f*cscale}

* tail off while bal is high
Xtoff tgate bal vss vss nfet nfin=4


* wire loads
Cw_inp inp vss {0.15f*wire}
Cw_inn inn vss {0.15f*wire}
Cw_bal bal vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_tgate tgate vss {0.15f*wire}
Cw_pmd pmd vss {0.15f*wire}
Cw_rsrc rsrc vss {0.15f*wire}
Cw_pref pref vss {0.15f*wire}
Cw_pdtop pdtop vss {0.15f*wire}
Cw_pmtop pmtop vss {0.15f*wire}
Cw_vdd vdd vss {0.15f*wire}
* driver-to-pad route
Cw_padp padp vss {1f*wire}
Cw_padn padn vss {1f*wire}
.ends driver_cml
