* Detector blind time: an edge of one input at a swept delay after the edge that resets both
* Needs header.sp, cells.sp and case.sp (.param code0 code1 code2 vctrl_dc tstop, and the vref and vfb sources)
.include header.sp
.include cells.sp
.include case.sp

* drive, load and supply ramp as in fit_pfd.sp
vdd vdd 0 pwl(0 0 100p {vdd})
vhi hi 0 pwl(0 0 100p {vdd})
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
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
.tran 1p {tstop} 0 5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata blind.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
