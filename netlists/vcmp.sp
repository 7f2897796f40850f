* Control comparator: vctrl against the ladder's selected tap, decided at the falling edge of clk

* Two resistor-loaded stages come first, so the latch's kickback is attenuated twice before it
* reaches the gates on vctrl. Their resistors carry no mismatch, which leaves the input pair as
* the main offset.
.subckt vcmp vctrl vtap clk above vdd vss

* Bias
Rb vdd nb {500k*res_scale}       ; about 0.9 uA, so the load drops follow no resistor spread
Nbias1 nb nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; the mirror runs in weak inversion, where one device a side moved the tail current sixfold at ff_cold, so 4, 8 and 4 average it
Nbias2 nb nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbias3 nb nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbias4 nb nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Cb nb vss {10f*cap_scale}         ; holds the tail bias through the latch's kick

* First stage, gates only on vctrl and vtap
Nip1 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; 24 per side: the mismatch is drawn per device, so only the count averages it
Nip2 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip3 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip4 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip5 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip6 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip7 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip8 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip9 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip10 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip11 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip12 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip13 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip14 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip15 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip16 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip17 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip18 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip19 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip20 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip21 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip22 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip23 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip24 o1m vctrl s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim1 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; slvt leaves the tail headroom with the inputs at 0.20 V
Nim2 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim3 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim4 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim5 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim6 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim7 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim8 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim9 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim10 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim11 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim12 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim13 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim14 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim15 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim16 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim17 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim18 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim19 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim20 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim21 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim22 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim23 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nim24 o1p vtap s1 vss nmos_slvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt11 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt12 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt13 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt14 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt15 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt16 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt17 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt18 s1 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
R1p vdd o1p {120k*res_scale}    ; 0.11 V drop keeps the pair saturated at ss_hot with inputs at 0.50 V; gain 3 to 8
R1m vdd o1m {120k*res_scale}

* Second stage
N2p1 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; 8 per side: this stage's offset is divided only by the first stage's gain
N2p2 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2p3 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2p4 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2p5 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2p6 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2p7 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2p8 o2m o1p s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m1 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; rvt takes more gate voltage, which keeps the pair saturated with inputs near VDD - 0.11 V
N2m2 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m3 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m4 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m5 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m6 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m7 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2m8 o2p o1m s2 vss nmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt21 s2 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt22 s2 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt23 s2 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt24 s2 nb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
R2p vdd o2p {300k*res_scale}
R2m vdd o2m {300k*res_scale}

* Clock inversion: the latch evaluates while clk is low
Nckp ck clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nckn ck clk vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* StrongARM latch, outputs precharged high while ck is low
Nst sl ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nsp xp o2p sl vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nsm xm o2m sl vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nxp lp lm xp vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nxm lm lp xm vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyp lp lm vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nym lm lp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nrp lp ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nrm lm ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nqp xp ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; the inner nodes are reset too, so no decision is remembered
Nqm xm ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* NAND set-reset latch holds the decision while the StrongARM is reset: lp falls when vctrl is above
Nap1 q lp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap2 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan1 q lp ns vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan2 ns qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp1 qb lm vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn1 qb lm nr vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn2 nr q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* Output
Nop above qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Non above qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* Wire load
Cw_nb nb vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_o1p o1p vss {cwire}
Cw_o1m o1m vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2m o2m vss {cwire}
Cw_ck ck vss {cwire}
Cw_sl sl vss {cwire}
Cw_xp xp vss {cwire}
Cw_xm xm vss {cwire}
Cw_lp lp vss {cwire}
Cw_lm lm vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_ns ns vss {cwire}
Cw_nr nr vss {cwire}
Cw_above above vss {cwire}
.ends
