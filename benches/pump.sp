* Pump and filter driven by single pulses and trains on one side, for the charge of each pulse
* Run from a folder holding header.sp, cells.sp and case.sp (.param code0 code1 code2 vstart tstop tmax,
* and the up, upb, dn, dnb and grid sources) and hold.sp (the vhold source), which benches/pump.py writes.
.include header.sp
.include cells.sp
.include case.sp

vsup vdd 0 {vdd}
vhi hi 0 {vdd}

* each switch pin through 1 kohm and two of the pump's own inverters, for real edges
rup up_src up_a 1k
Xup_a up_a up_b vdd 0 cp_inv
Xup_b up_b up vdd 0 cp_inv
rupb upb_src upb_a 1k
Xupb_a upb_a upb_b vdd 0 cp_inv
Xupb_b upb_b upb vdd 0 cp_inv
rdn dn_src dn_a 1k
Xdn_a dn_a dn_b vdd 0 cp_inv
Xdn_b dn_b dn vdd 0 cp_inv
rdnb dnb_src dnb_a 1k
Xdnb_a dnb_a dnb_b vdd 0 cp_inv
Xdnb_b dnb_b dnb vdd 0 cp_inv

* static controls through 10 kohm
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
ricp0 c0 icp0 10k
ricp1 c1 icp1 10k
ricp2 c2 icp2 10k
ramp_en hi amp_en 10k
rpump_en hi pump_en 10k
rgrid grid 0 1meg

* The filter's ground end sits on vhold, so i(vhold) is the pump's current into vctrl. vhold steps
* back between groups of pulses to return vctrl to its start.
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd 0 cp
xlpf vctrl vhold lpf
* vhold stays in this place in the deck: moved to case.sp, the reordered matrix went singular in gmin
* stepping at ss_hot
.include hold.sp
xbias ibias_vco ibias_amp iunit vdd 0 bias
Nring ibias_vco ibias_vco vdd vdd pmos_rvt l=40n nfin=2
Cw_up_a up_a 0 {cwire}
Cw_up_b up_b 0 {cwire}
Cw_upb_a upb_a 0 {cwire}
Cw_upb_b upb_b 0 {cwire}
Cw_dn_a dn_a 0 {cwire}
Cw_dn_b dn_b 0 {cwire}
Cw_dnb_a dnb_a 0 {cwire}
Cw_dnb_b dnb_b 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* The run starts from the parked pump's operating point with the filter at vstart: the logic here is
* static, so the bias needs no start-up ramp.
.ic v(vctrl)={vstart} v(xlpf.nz)={vstart}
.options rshunt=1e10
.option method=trap
.tran 1p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(up) v(dn) i(vhold) v(vctrl) v(xcp.idle) v(xcp.vtrim)
.endc
.end
