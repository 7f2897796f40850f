* TSPC divide-by-2
.subckt div2 in out vdd vss

* The toggle flip-flop's output changes on every rising input edge, so the TSPC output stage
* never holds a high level across a clock edge and shows none of its usual dip.
Np1 a1 q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Np2 n1 in a1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn1 n1 q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Np3 n2 in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn2 n2 n1 a2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn3 a2 in vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Np4 q n2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn4 q in a3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn5 a3 n2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* output driver
Nop out q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Non out q vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_q q vss {cwire}
Cw_out out vss {cwire}
.ends
