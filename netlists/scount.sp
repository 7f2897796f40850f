* S counter: the frame marker shifted through two TSPC stages, mc high for the first S prescaler cycles
.subckt scount pclk f s0 s1 mc vdd vss

* mc = f and (s0 or s1), or t1 and s1, or t2 and s1 and s0, where t1 and t2 are f one and two cycles late.

* first stage, inverting: t1b = not f, one cycle late
Nap1 a1 f vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap2 n1a pclk a1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan1 n1a f vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nap3 n2a pclk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan2 n2a n1a a2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; strong evaluate, so n2a falls before the output stage can dip
Nan3 a2 pclk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nap4 t1b n2a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan4 t1b pclk a3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nan5 a3 n2a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nip1 t1 t1b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nin1 t1 t1b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* second stage, inverting: t2 = f two cycles late
Nbp1 b1 t1b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp2 n1b pclk b1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn1 n1b t1b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbp3 n2b pclk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn2 n2b n1b b2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; strong evaluate, as above
Nbn3 b2 pclk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nbp4 t2 n2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn4 t2 pclk b3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nbn5 b3 n2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* modulus control
Ngn1 mcb f g1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn2 g1 s0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn3 g1 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn4 mcb t1 g2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn5 g2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn6 mcb t2 g3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn7 g3 s1 g4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngn8 g4 s0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp1 h1 f vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp2 h0 s0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp3 h1 s1 h0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp4 h2 t1 h1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp5 h2 s1 h1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp6 mcb t2 h2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp7 mcb s1 h2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ngp8 mcb s0 h2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nmp mc mcb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nmn mc mcb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_n1a n1a vss {cwire}
Cw_n2a n2a vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_n1b n1b vss {cwire}
Cw_n2b n2b vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_h0 h0 vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2 h2 vss {cwire}
Cw_mcb mcb vss {cwire}
Cw_mc mc vss {cwire}
.ends
