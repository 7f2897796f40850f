* Detector and pump with their real drive and load, cycle by cycle at a set control voltage
* Run from a folder holding header.sp (corner and seed), cells.sp (the blocks), case.sp (mismatch
* sigma, .param code0 code1 code2 vstart tstop tmax, and the ref, fb, amp_en, vhold and grid sources)
* and start.sp (the bias block's and pump's operating point as .ic lines), which benches/spe.py and
* benches/spur.py write.
.include header.sp
.include cells.sp
.include case.sp
.include start.sp

vsup vdd 0 {vdd}
vhi hi 0 {vdd}

* reference and feedback through the reference's source resistance
rref ref_src ref 1k
rfb fb_src fb 1k

* The filter's ground end rides on vhold, which sets the control voltage. Every charge that the
* pump puts on vctrl returns through vhold, so i(vhold) is the pump's current into vctrl. The ladder's
* open switch (under 1 nA at ff_hot) and the comparator's kickback (a few uV on the filter, back within
* the cycle) move the charge per cycle by under 0.01 fC, 1 ps at code 3, so they are left out: the
* comparator's latch alone added about a quarter to a run's time.
* ngspice draws the mismatch in the order of the instance lines, and the operating point that start.sp
* comes from (benches/pump_start.py) holds these four in this order, so every instance keeps its draw.
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd 0 cp
xlpf vctrl vhold lpf
xbias ibias_vco ibias_amp iunit vdd 0 bias
* the ring's diode on its bias output
Nring ibias_vco ibias_vco vdd vdd pmos_rvt l=40n nfin=2

* static controls through 10 kohm
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
ricp0 c0 icp0 10k
ricp1 c1 icp1 10k
ricp2 c2 icp2 10k
ramp_en amp_src amp_en 10k
rpump_en hi pump_en 10k
rgrid grid 0 1meg
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}

* vhold is in the list so that the filter starts uncharged: uic takes a node without one as 0 V. The
* servo's 100 ns view of vctrl starts there too, since a run lasts a few tens of ns. The supply rails
* are in it as well: from 0 V, their first step would drive every capacitor to VDD (the pump's 200 fF
* on vbpc among them) and throw the replica servo to its rails. The devices' internal nodes cannot take
* an .ic, so they start at 0 V and the first step still kicks the bias and the trim.
.ic v(vctrl)={vstart} v(xlpf.nz)={vstart} v(xcp.idle)={vstart} v(vhold)={vstart} v(xcp.rep)={vstart}
+ v(xcp.vctrl_avg)={vstart} v(vdd)={vdd} v(hi)={vdd}
.options rshunt=1e10
.option method=trap
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata cycles.txt v(ref) v(fb) i(vhold) v(vctrl) v(vhold) v(xcp.idle) v(xcp.vtrim) v(xcp.rep)
.endc
.end
