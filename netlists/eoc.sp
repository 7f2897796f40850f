* End of count: frame marker for the S counter and the feedback clock
.subckt eoc q1 q2b f out vdd vss

* The frame starts in P-counter state (q1 q2 q3) = 100, the only state with q1 = 1 and q2 = 0.
* out follows q1, so it rises once a frame, on the pclk edge that starts it.

* frame marker f = q1 and not q2
Nfp1 fb q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nfp2 fb q2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nfn1 fb q1 e1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nfn2 e1 q2b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nfp3 f fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nfn3 f fb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* output driver
Nop1 ob q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Non1 ob q1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; low threshold, so q1 dips do not reach out
Nop2 out ob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; drives the detector's input
Non2 out ob vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* wire load
Cw_fb fb vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_f f vss {cwire}
Cw_ob ob vss {cwire}
Cw_out out vss {cwire}
.ends
