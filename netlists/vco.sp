* Three-stage current-starved ring with a 3-bit switched-capacitor band bank
.subckt vco vctrl band0 band1 band2 ibias out vdd vss

* Devices are sixteen times the first cut, for noise. The bank is 14 times the first cut's and the
* fixed capacitor larger, which keeps every band within 6% of the first cut's tuning.

* fixed-part mirror diode, fed by the bias block's resistor
Nd ibias ibias vdd vdd pmos_rvt l=40n nfin=32 delvtrand={agauss(0,mm_sigma,1)}    ; each stage's fixed source is 2x this

* band bits inverted, so code 7 leaves every bank capacitor floating (fastest)
Nb0p bn0 band0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nb0n bn0 band0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nb1p bn1 band1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nb1n bn1 band1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nb2p bn2 band2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nb2n bn2 band2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* stage 1
Nh1 vs1 vctrl vdd vdd pmos_slvt l=40n nfin=32 delvtrand={agauss(0,mm_sigma,1)}   ; tuning header, slvt keeps it out of weak inversion at vctrl = 0.5 V
Nf1 vs1 ibias vdd vdd pmos_rvt l=40n nfin=64 delvtrand={agauss(0,mm_sigma,1)}    ; fixed part, sets the floor of each band
Np1 n1 n3 vs1 vdd pmos_rvt l=40n nfin=96 delvtrand={agauss(0,mm_sigma,1)}        ; strong against its sources, so the sources set the rise
Nn1 n1 n3 vss vss nmos_rvt l=40n nfin=96 delvtrand={agauss(0,mm_sigma,1)}
Cx1 n1 vss {11f*bank_scale}     ; more than 16 x 0.2 fF: the wire loads and the off switches no longer add in proportion
Ca1 n1 ca1 {7f*bank_scale}
Cb1 n1 cb1 {14f*bank_scale}
Cc1 n1 cc1 {23.8f*bank_scale}    ; 3.4 units, not 4: the smaller switches' off capacitance evens the middle step
Nsa1 ca1 bn0 vss vss nmos_rvt l=20n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nsb1 cb1 bn1 vss vss nmos_rvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nsc1 cc1 bn2 vss vss nmos_rvt l=20n nfin=64 delvtrand={agauss(0,mm_sigma,1)}

* stage 2
Nh2 vs2 vctrl vdd vdd pmos_slvt l=40n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nf2 vs2 ibias vdd vdd pmos_rvt l=40n nfin=64 delvtrand={agauss(0,mm_sigma,1)}
Np2 n2 n1 vs2 vdd pmos_rvt l=40n nfin=96 delvtrand={agauss(0,mm_sigma,1)}
Nn2 n2 n1 vss vss nmos_rvt l=40n nfin=96 delvtrand={agauss(0,mm_sigma,1)}
Cx2 n2 vss {11f*bank_scale}
Ca2 n2 ca2 {7f*bank_scale}
Cb2 n2 cb2 {14f*bank_scale}
Cc2 n2 cc2 {23.8f*bank_scale}
Nsa2 ca2 bn0 vss vss nmos_rvt l=20n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nsb2 cb2 bn1 vss vss nmos_rvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nsc2 cc2 bn2 vss vss nmos_rvt l=20n nfin=64 delvtrand={agauss(0,mm_sigma,1)}

* stage 3
Nh3 vs3 vctrl vdd vdd pmos_slvt l=40n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nf3 vs3 ibias vdd vdd pmos_rvt l=40n nfin=64 delvtrand={agauss(0,mm_sigma,1)}
Np3 n3 n2 vs3 vdd pmos_rvt l=40n nfin=96 delvtrand={agauss(0,mm_sigma,1)}
Nn3 n3 n2 vss vss nmos_rvt l=40n nfin=96 delvtrand={agauss(0,mm_sigma,1)}
Cx3 n3 vss {11f*bank_scale}
Ca3 n3 ca3 {7f*bank_scale}
Cb3 n3 cb3 {14f*bank_scale}
Cc3 n3 cc3 {23.8f*bank_scale}
Nsa3 ca3 bn0 vss vss nmos_rvt l=20n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nsb3 cb3 bn1 vss vss nmos_rvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nsc3 cc3 bn2 vss vss nmos_rvt l=20n nfin=64 delvtrand={agauss(0,mm_sigma,1)}

* output buffer
Nop1 ob n3 vdd vdd pmos_rvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}      ; loads n3 as the first cut did, in proportion
Non1 ob n3 vss vss nmos_rvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nop2 out ob vdd vdd pmos_rvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}      ; drives the prescaler clock and the /2
Non2 out ob vss vss nmos_rvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_ibias ibias vss {cwire}
Cw_bn0 bn0 vss {cwire}
Cw_bn1 bn1 vss {cwire}
Cw_bn2 bn2 vss {cwire}
Cw_vs1 vs1 vss {cwire}
Cw_vs2 vs2 vss {cwire}
Cw_vs3 vs3 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_ca1 ca1 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cc1 cc1 vss {cwire}
Cw_ca2 ca2 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cc2 cc2 vss {cwire}
Cw_ca3 ca3 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cc3 cc3 vss {cwire}
Cw_ob ob vss {cwire}
Cw_out out vss {cwire}
.ends
