* P counter: programmable Johnson counter of 4, 5 or 6 on the prescaler clock
.subckt pcount pclk p0 p1 q1 q2b vdd vss

* q1 <= not(q2 and (u2 or not q1) or q3 and (p0 or p1)), q2 <= q1, q3 <= q2, with u2 = not p1.
* Code (p1 p0) = 3 counts 6, as code 2. The not-q1 term breaks the 010/101 lock-up of the count of 6.

* program decode, static
Nup u2 p1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nun u2 p1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* first flip-flop, the feedback gate merged into its input stage
Nap1 a1 q2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap2 a2 u2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap3 a1 q1b a2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap4 a3 q3 a1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap5 a4 p0 a1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap6 a3 p1 a4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap7 n1a pclk a3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan1 n1a q2 a5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan2 a5 u2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan3 a5 q1b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan4 n1a q3 a6 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan5 a6 p0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan6 a6 p1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap8 n2a pclk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan7 n2a n1a a7 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; strong evaluate, so n2a falls before the output stage can dip
Nan8 a7 pclk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nap9 q1 n2a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan9 q1 pclk a8 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan10 a8 n2a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip1 q1b q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nin1 q1b q1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* second flip-flop, inverting: q2b = not q2
Nbp1 b1 q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp2 n1b pclk b1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn1 n1b q1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp3 n2b pclk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn2 n2b n1b b2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; strong evaluate, as above
Nbn3 b2 pclk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nbp4 q2b n2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn4 q2b pclk b3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn5 b3 n2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip2 q2 q2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nin2 q2 q2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* third flip-flop, inverting: q3 = q2 delayed
Ncp1 c1 q2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncp2 n1c pclk c1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncn1 n1c q2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncp3 n2c pclk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncn2 n2c n1c c2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; strong evaluate, as above
Ncn3 c2 pclk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ncp4 q3 n2c vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncn4 q3 pclk c3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ncn5 c3 n2c vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_u2 u2 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_n1a n1a vss {cwire}
Cw_n2a n2a vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_n1b n1b vss {cwire}
Cw_n2b n2b vss {cwire}
Cw_q2b q2b vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_n1c n1c vss {cwire}
Cw_n2c n2c vss {cwire}
Cw_q3 q3 vss {cwire}
.ends
