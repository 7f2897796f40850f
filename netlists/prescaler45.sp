* TSPC 4/5 dual-modulus prescaler
.subckt prescaler45 in mc pclk vdd vss

* x1 <= not(x2 or (x3 and mc)), x2 <= x1, x3 <= x2: mc = 1 divides by 5, mc = 0 by 4.
* mc is sampled only on leaving state (x1 x2 x3) = 001, three input cycles after pclk rises.

* first flip-flop, the modulus gate merged into its input stage
Nap1 a1 x2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}    ; three in series, so wider to charge n1a in half an input cycle
Nap2 a2 x3 a1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nap3 a2 mc a1 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nap4 n1a in a2 vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}    ; clock device next to n1a, so the stack is charged before the clock falls
Nan1 n1a x2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan2 n1a x3 a3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan3 a3 mc vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap5 n2a in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nan4 n2a n1a a4 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}    ; strong evaluate, so n2a falls before the output stage can dip
Nan5 a4 in vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nap6 x1 n2a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nan6 x1 in a5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}    ; weak, against the output dip at the clock edge
Nan7 a5 n2a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* second flip-flop, inverting: x2b = not x2
Nbp1 b1 x1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nbp2 n1b in b1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nbn1 n1b x1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp3 n2b in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nbn2 n2b n1b b2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nbn3 b2 in vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nbp4 x2b n2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nbn4 x2b in b3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn5 b3 n2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nxp x2 x2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nxn x2 x2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* third flip-flop, inverting: x3 = x2 delayed
Ncp1 c1 x2b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ncp2 n1c in c1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ncn1 n1c x2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncp3 n2c in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ncn2 n2c n1c c2 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Ncn3 c2 in vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Ncp4 x3 n2c vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ncn4 x3 in c3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncn5 c3 n2c vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* counter clock
Nkp1 x1b x1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nkn1 x1b x1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; low threshold, so x1 dips do not reach pclk
Nkp2 pclk x1b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; drives the counters' twenty clock gates
Nkn2 pclk x1b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_n1a n1a vss {cwire}
Cw_n2a n2a vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_n1b n1b vss {cwire}
Cw_n2b n2b vss {cwire}
Cw_x2b x2b vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_n1c n1c vss {cwire}
Cw_n2c n2c vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x1b x1b vss {cwire}
Cw_pclk pclk vss {cwire}
.ends
