* Calibration reference: ladder taps onto vctrl

.subckt vcal_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nn y a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

* 2:1 transmission-gate multiplexer, y = s ? b : a
.subckt vcal_mux a b s sb y vdd vss
Nna a sb y vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Npa a s y vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nnb b s y vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Npb b sb y vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
.ends

* Output switch: two transmission gates in series. The one on vctrl has long, high-threshold
* gates, which keeps the off-leakage into vctrl under 1 nA at the leaky corner; the inner one is
* low-threshold and sized for on-resistance
.subckt vcal_switch a y en enb vdd vss
Nn1 a en m vss nmos_rvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Np1 a enb m vdd pmos_rvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nn2 m en y vss nmos_rvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Np2 m enb y vdd pmos_rvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Cw_m m vss {cwire}
.ends

.subckt vcal vctrl cal_en tap0 tap1 tap2 tap3 vtap vdd vss

* Ladder, 28 kohm: taps at 2/7 VDD + k/28 VDD, 0.200 to 0.500 V in 25 mV steps at 0.70 V
Rbot t0 vss {8k*res_scale}
R1 t1 t0 {1k*res_scale}
R2 t2 t1 {1k*res_scale}
R3 t3 t2 {1k*res_scale}
R4 t4 t3 {1k*res_scale}
R5 t5 t4 {1k*res_scale}
R6 t6 t5 {1k*res_scale}
R7 t7 t6 {1k*res_scale}
R8 t8 t7 {1k*res_scale}
R9 t9 t8 {1k*res_scale}
R10 t10 t9 {1k*res_scale}
R11 t11 t10 {1k*res_scale}
R12 t12 t11 {1k*res_scale}
Rtop vdd t12 {8k*res_scale}

* Select inversions
Xs0 tap0 tap0b vdd vss vcal_inv
Xs1 tap1 tap1b vdd vss vcal_inv
Xs2 tap2 tap2b vdd vss vcal_inv
Xs3 tap3 tap3b vdd vss vcal_inv
Xse cal_en cal_enb vdd vss vcal_inv

* Tree, codes 12 to 15 all give the top tap (0.50 V)
Xm10 t0 t1 tap0 tap0b a0 vdd vss vcal_mux
Xm11 t2 t3 tap0 tap0b a1 vdd vss vcal_mux
Xm12 t4 t5 tap0 tap0b a2 vdd vss vcal_mux
Xm13 t6 t7 tap0 tap0b a3 vdd vss vcal_mux
Xm14 t8 t9 tap0 tap0b a4 vdd vss vcal_mux
Xm15 t10 t11 tap0 tap0b a5 vdd vss vcal_mux
Xm20 a0 a1 tap1 tap1b b0 vdd vss vcal_mux
Xm21 a2 a3 tap1 tap1b b1 vdd vss vcal_mux
Xm22 a4 a5 tap1 tap1b b2 vdd vss vcal_mux
Xm30 b0 b1 tap2 tap2b c0 vdd vss vcal_mux
Xm31 b2 t12 tap2 tap2b c1 vdd vss vcal_mux
Xm40 c0 c1 tap3 tap3b vtap vdd vss vcal_mux

* Onto vctrl; vtap also goes to the comparator, which reads it with the switch open
Xsw vtap vctrl cal_en cal_enb vdd vss vcal_switch

* Wire load
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_tap0b tap0b vss {cwire}
Cw_tap1b tap1b vss {cwire}
Cw_tap2b tap2b vss {cwire}
Cw_tap3b tap3b vss {cwire}
Cw_cal_enb cal_enb vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_vtap vtap vss {cwire}
.ends
