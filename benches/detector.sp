* Detector alone beyond its linear range, each output loaded with the pump's switch drive
* Run from a folder holding header.sp, cells.sp and case.sp (mm_sigma, tstop, tmax and the vref and
* vfb sources), which benches/detector.py writes.
.include header.sp
.include cells.sp
.include case.sp

* TSPC stages have no DC operating point that ngspice finds, so the supply ramps from 0 V
vsup vdd 0 pwl(0 0 100p {vdd})
vmid mid 0 {vdd/2}

* reference and feedback through the reference's source resistance
rref ref_src ref 1k
rfb fb_src fb 1k
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}

xpfd ref fb up upb dn dnb vdd 0 pfd

* The pump's own switch gates, enabled as in the loop (pump_en high, pump_dis low)
xgsk_on upb 0 sink_on vdd 0 cp_nor2
xgsk_off up vdd sink_off vdd 0 cp_nand2
xgsr_on dn vdd src_on_b vdd 0 cp_nand2
xgsr_off dnb 0 src_off_b vdd 0 cp_nor2

* The steering devices' gates load those gates. Their channels sit at VDD/2, near where vctrl, the
* idle node and the cascode nodes sit, and carry no current.
Nsk_out mid sink_on mid 0 nmos_slvt l=20n nfin=4
Nsk_idle mid sink_off mid 0 nmos_slvt l=20n nfin=4
Nsr_out mid src_on_b mid vdd pmos_slvt l=20n nfin=12
Nsr_idle mid src_off_b mid vdd pmos_slvt l=20n nfin=12
Cw_sink_on sink_on 0 {cwire}
Cw_sink_off sink_off 0 {cwire}
Cw_src_on src_on_b 0 {cwire}
Cw_src_off src_off_b 0 {cwire}

.options rshunt=1e10
.option method=trap
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
