* Detector reset pulse: ref and fb edges together, detector driving the pump as in the loop
* Needs header.sp, cells.sp and case.sp (.param code0 code1 code2 vctrl_dc)
.include header.sp
.include cells.sp
.include case.sp

.param period=2n edge=15p
* The flip-flops hold their state, so the deck has no operating point that ngspice finds, and the
* supplies ramp from 0 V instead.
vdd vdd 0 pwl(0 0 100p {vdd})
vhi hi 0 pwl(0 0 100p {vdd})
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
vfb fb_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rref ref_src ref 2k
rfb fb_src fb 2k
Vctrl vctrl 0 {vctrl_dc}

xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias vdd 0 cp
xbias ibias_vco ibias iunit vdd 0 bias
Nring ibias_vco ibias_vco vdd vdd pmos_rvt l=40n nfin=2

ricp0 c0 icp0 2k
ricp1 c1 icp1 2k
ricp2 c2 icp2 2k
ramp_en hi amp_en 2k
rpump_en hi pump_en 2k
Cw_ibias_vco ibias_vco 0 {cwire}

* Parked mirrors carry only leakage at -40 C: 10 Gohm a node (under 0.1 nA) steadies the solver
.options rshunt=1e10
.option method=trap
.tran 1p {1n + 2*period} 0 5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
