* SNALP whole loop on transistors with a divide-ratio step, for the agreement bench
* The lock deck's circuit, with P and S moving from one code to another at tstep. The folder holds
* corner.sp, cells.sp, run.sp and ic.sp, written by benches/agree.py.
.include corner.sp
.include cells.sp
.include run.sp

* supplies at their values from the operating point on
vsup vdd 0 {supply}

* reference through its source resistance: one edge on the feedback edge (tpre), then the train
* from tref on, so tref - tpre - period is the move. Both sources sit beyond tstop in a first pass.
vpre refsrc refmid pulse(0 {supply} {tpre - edge/2} {edge} {edge} {period/2 - edge} 1)
vref refmid 0 pulse(0 {supply} {tref - edge/2} {edge} {edge} {period/2 - edge} {period})
rref refsrc ref_clk 1k

* pump parked until tpump
vpump pumpsrc 0 pwl(0 0 {tpump} 0 {tpump + edge} {supply})
rpump pumpsrc pump_en 10k

* static controls through 10 kohm; P and S step at tstep, half a reference period after an edge
vband0 band0_src 0 {band0*supply}
vband1 band1_src 0 {band1*supply}
vband2 band2_src 0 {band2*supply}
vicp0 icp0_src 0 {icp0*supply}
vicp1 icp1_src 0 {icp1*supply}
vicp2 icp2_src 0 {icp2*supply}
vp0 p0_src 0 pwl(0 {p0*supply} {tstep} {p0*supply} {tstep + edge} {p0_new*supply})
vp1 p1_src 0 pwl(0 {p1*supply} {tstep} {p1*supply} {tstep + edge} {p1_new*supply})
vs0 s0_src 0 pwl(0 {s0*supply} {tstep} {s0*supply} {tstep + edge} {s0_new*supply})
vs1 s1_src 0 pwl(0 {s1*supply} {tstep} {s1*supply} {tstep + edge} {s1_new*supply})
vamp amp_en_src 0 {supply}
rband0 band0_src band0 10k
rband1 band1_src band1 10k
rband2 band2_src band2 10k
ricp0 icp0_src icp0 10k
ricp1 icp1_src icp1 10k
ricp2 icp2_src icp2 10k
rp0 p0_src p0 10k
rp1 p1_src p1 10k
rs0 s0_src s0 10k
rs1 s1_src s1 10k
ramp_enable amp_en_src amp_en 10k
rcal_en cal_en 0 10k
rtap0 tap0 0 10k
rtap1 tap1 0 10k
rtap2 tap2 0 10k
rtap3 tap3 0 10k
rout_sel out_sel 0 10k

* loads
Cw_above above 0 {cwire}
cload clk_out 0 20f

xpll ref_clk fb above band0 band1 band2 icp0 icp1 icp2 p0 p1 s0 s1
+ amp_en pump_en cal_en tap0 tap1 tap2 tap3 out_sel clk_out vdd 0 snalp_analog

* ic.sp pins every node of the top through the operating point, as in the lock deck
.include ic.sp
.option rshunt=1e10
.save v(ref_clk) v(fb) v(xpll.vco) v(xpll.vctrl) v(xpll.xlpf.nz) v(xpll.up) v(xpll.dn) i(vsup)
.option method=trap
.tran 1p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata agree.txt v(ref_clk) v(fb) v(xpll.vco) v(xpll.vctrl) v(xpll.xlpf.nz) v(xpll.up) v(xpll.dn) i(vsup)
rusage all
.endc
.end
