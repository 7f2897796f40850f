* Ring impulse sensitivity: charge kicks into stage 1 at the lock point
.include noise_header.sp
.include noise_cells.sp
.include noise_point.sp
.include noise_kicks.sp

vdd vdd 0 pwl(0 0 1n {vdd})
vc vctrl 0 pwl(0 0 1n {vctrl_lock})
vb0 band0 0 pwl(0 0 1n {band0_v})
vb1 band1 0 pwl(0 0 1n {band1_v})
vb2 band2 0 pwl(0 0 1n {band2_v})

xbias ibias_vco ibias_amp iunit vdd 0 bias
xvco vctrl band0 band1 band2 ibias_vco out vdd 0 vco

* The ring's buffer keeps its real loads (prescaler, /2, mux) away from the ring, so 2 fF stands in
* for them: the period moves by 0.005% at tt and the deck runs four times faster.
cout out 0 2f
Namp ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=2
Nunit iunit iunit 0 0 nmos_rvt l=40n nfin=2

Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

.option method=trap
.tran 0.5p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata isf_wave.txt v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vs1) v(xvco.ca1) v(xvco.cb1) v(xvco.cc1) v(xvco.bn0) v(xvco.bn1) v(xvco.bn2) v(vctrl) v(ibias_vco) v(vdd) i(vdd)
.endc
.end
