* Glitch-free 2:1 clock mux
.subckt outmux a b sel out vdd vss

* Each side's enable is taken through a flip-flop on its own clock's rising edge and a second one
* on its falling edge, and each side waits for the other's enable to fall, so the gated clocks
* change only while low.

* select and clock inverters
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nsn selb sel vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap ab a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan ab a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp bb b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn bb b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* side a: da = not sel and not enb
Ndap1 da1 sel vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ndap2 da enb da1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ndan1 da sel vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ndan2 da enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyap1 ya1 da vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyap2 yan1 a ya1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyan1 yan1 da vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyap3 yan2 a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyan2 yan2 yan1 ya2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyan3 ya2 a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyap4 ya yan2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyan4 ya a ya3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nyan5 ya3 yan2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Neap1 ea1 ya vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Neap2 ean1 ab ea1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nean1 ean1 ya vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Neap3 ean2 ab vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nean2 ean2 ean1 ea2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nean3 ea2 ab vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Neap4 ena ean2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nean4 ena ab ea3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nean5 ea3 ean2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* side b: db = sel and not ena
Ndbp1 db1 selb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ndbp2 db ena db1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ndbn1 db selb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ndbn2 db ena vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybp1 yb1 db vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybp2 ybn1 b yb1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybn1 ybn1 db vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybp3 ybn2 b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybn2 ybn2 ybn1 yb2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybn3 yb2 b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybp4 yb ybn2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybn4 yb b yb3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nybn5 yb3 ybn2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebp1 eb1 yb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebp2 ebn1 bb eb1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebn1 ebn1 yb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebp3 ebn2 bb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebn2 ebn2 ebn1 eb2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebn3 eb2 bb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebp4 enb ebn2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebn4 enb bb eb3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nebn5 eb3 ebn2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* gating and merge: out = a and ena, or b and enb
Ngap1 ga a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngap2 ga ena vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngan1 ga a g1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngan2 g1 ena vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngbp1 gb b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngbp2 gb enb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngbn1 gb b g2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngbn2 g2 enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nop1 out ga vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nop2 out gb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Non1 out ga g3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Non2 g3 gb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_selb selb vss {cwire}
Cw_ab ab vss {cwire}
Cw_bb bb vss {cwire}
Cw_da1 da1 vss {cwire}
Cw_da da vss {cwire}
Cw_ya1 ya1 vss {cwire}
Cw_ya2 ya2 vss {cwire}
Cw_ya3 ya3 vss {cwire}
Cw_yan1 yan1 vss {cwire}
Cw_yan2 yan2 vss {cwire}
Cw_ya ya vss {cwire}
Cw_ea1 ea1 vss {cwire}
Cw_ea2 ea2 vss {cwire}
Cw_ea3 ea3 vss {cwire}
Cw_ean1 ean1 vss {cwire}
Cw_ean2 ean2 vss {cwire}
Cw_ena ena vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_db db vss {cwire}
Cw_yb1 yb1 vss {cwire}
Cw_yb2 yb2 vss {cwire}
Cw_yb3 yb3 vss {cwire}
Cw_ybn1 ybn1 vss {cwire}
Cw_ybn2 ybn2 vss {cwire}
Cw_yb yb vss {cwire}
Cw_eb1 eb1 vss {cwire}
Cw_eb2 eb2 vss {cwire}
Cw_eb3 eb3 vss {cwire}
Cw_ebn1 ebn1 vss {cwire}
Cw_ebn2 ebn2 vss {cwire}
Cw_enb enb vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_out out vss {cwire}
.ends
