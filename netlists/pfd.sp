* Phase-frequency detector: two TSPC flip-flops, D high, NAND reset through a delay

.subckt pfd_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nn y a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

* slow inverter for the reset delay
.subckt pfd_dly a y vdd vss
Np y a vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn y a vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

* Flip-flop with D tied high. x precharges while clk is low and rst is low, and the rising clk edge
* then pulls qb low through x. q holds until rst discharges x, which lifts qb, so a slipped cycle or a
* long phase error keeps its state. Nk holds x high while qb is low, and Npq holds qb high while q is
* low. Npq is weak, so the clock edge overcomes it. A set qb floats low while the input is low, up to
* the feedback's low time at the ring's slowest, and leakage lifts it by under 0.15 V in 9 ns at ff_hot.
.subckt pfd_ff clk rst q vdd vss
Npr m1 rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Npc x clk m1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nnr x rst vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nk x qb vdd vdd pmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npq qb q vdd vdd pmos_rvt l=40n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npx qb x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nnx qb x m2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nnc m2 clk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nqp q qb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nqn q qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Cw_m1 m1 vss {cwire}
Cw_x x vss {cwire}
Cw_qb qb vss {cwire}
Cw_m2 m2 vss {cwire}
.ends

* True and complement outputs. The true side passes an always-on transmission gate and the
* complement an inverter of matched delay, so the two cross close together at the pump.
.subckt pfd_out q t c vdd vss
Ntn q vdd t vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ntp q vss t vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nip c q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nin c q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

.subckt pfd ref fb up upb dn dnb vdd vss

* Input buffers
Xbr1 ref refb vdd vss pfd_inv
Xbr2 refb refc vdd vss pfd_inv
Xbf1 fb fbb vdd vss pfd_inv
Xbf2 fbb fbc vdd vss pfd_inv

* Flip-flops: the reference's gives up
Xffr refc rst qr vdd vss pfd_ff
Xfff fbc rst qf vdd vss pfd_ff

* Reset: NAND of both outputs, then a delay of slow inverters
Nnp1 rstb qr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nnp2 rstb qf vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nnn1 rstb qr mn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nnn2 mn qf vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Xd1 rstb d1 vdd vss pfd_dly
Xd2 d1 d2 vdd vss pfd_dly
Xd3 d2 d3 vdd vss pfd_dly
Xd4 d3 d4 vdd vss pfd_dly
Xd5 d4 rst vdd vss pfd_inv

* Outputs
Xor qr up upb vdd vss pfd_out
Xof qf dn dnb vdd vss pfd_out

* Wire load
Cw_refb refb vss {cwire}
Cw_refc refc vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_fbc fbc vss {cwire}
Cw_qr qr vss {cwire}
Cw_qf qf vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_mn mn vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends
