* Comparator input offset: vctrl ramps slowly through vtap, one decision a reference cycle
* Needs header.sp, cells.sp and case.sp (.param mm_sigma, .option seed)
.include header.sp
.include cells.sp
.include case.sp

* vctrl rises by rise a cycle, from vtap - span to vtap + span. The fit's seed sits within 2.5 mV at
* the four corners, so 15 mV either way leaves room and a ramp that misses fails the fit.
.param period=4n edge=20p
.param vtap_dc=0.35 span=15m rise=1m
.param t_first=2n t_ramp={t_first + 2*period}
.param cycles={2*span/rise}
.param t_stop={t_ramp + (cycles + 0.5)*period}

* Supply and inputs ramp from 0 V, because the latch has no operating point that ngspice finds.
* clk starts high and falls at t_first, then once a period. The decisions before t_ramp are
* left out, since the bias and the resistor-loaded stages are still settling from power-up.
vdd vdd 0 pwl(0 0 100p {vdd})
vck ck_src 0 pulse({vdd} 0 {t_first} {edge} {edge} {period/2 - edge} {period})
rck ck_src clk 1k
vtp vtap_src 0 pwl(0 0 100p {vtap_dc})
rtp vtap_src vtap 10k
vin vctrl_src 0 pwl(0 0 100p {vtap_dc - span} {t_ramp} {vtap_dc - span} {t_ramp + cycles*period} {vtap_dc + span} {t_stop} {vtap_dc + span})
rin vctrl_src vctrl 1k

xcmp vctrl vtap clk above vdd 0 vcmp
cabove above 0 1f

* A decision within about 1 mV of the threshold collapses the step at a 10 ps limit, so 5 ps
.option method=trap
.tran 1p {t_stop} 0 5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata comparator.txt v(clk) v(vctrl) v(vtap) v(above)
.endc
.end
