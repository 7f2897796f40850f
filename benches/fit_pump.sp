* Pump source and sink currents against vctrl for one code, amp_en = 1
* Needs header.sp, cells.sp and case.sp (.param code0 code1 code2 vstep)
.include header.sp
.include cells.sp
.include case.sp

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
Vctrl vctrl 0 0

* Three copies, each on its own bias block: one parked, one with the sink and one with the source
* held on vctrl. The servo matches the source on its own replica, so a held switch leaves the trim
* alone. The idle follower runs out of range above about 0.55 V, and the off sink switch of the
* source's copy then leaks from vctrl into the idle node (12.6 nA at VDD, tt), so the steered copies'
* idle nodes are held at vctrl and the table holds the steered currents alone.
xpark lo_up hi_upb lo_dn hi_dnb vctrl icp0 icp1 icp2 amp_en pump_en iu_park ib_park vdd 0 cp
xsink hi_up lo_upb lo_dn hi_dnb vctrl_sink icp0 icp1 icp2 amp_en pump_en iu_sink ib_sink vdd 0 cp
xsource lo_up hi_upb hi_dn lo_dnb vctrl_source icp0 icp1 icp2 amp_en pump_en iu_source ib_source vdd 0 cp
Eidle_sink xsink.idle 0 vctrl 0 1
Eidle_source xsource.idle 0 vctrl 0 1

* current meters: i(vm_sink) is the sink current, -i(vm_source) the source current
vm_sink vctrl vctrl_sink 0
vm_source vctrl vctrl_source 0

xbias_park ibv_park ib_park iu_park vdd 0 bias
xbias_sink ibv_sink ib_sink iu_sink vdd 0 bias
xbias_source ibv_source ib_source iu_source vdd 0 bias
* the ring's mirror diode on each bias block
Nring_park ibv_park ibv_park vdd vdd pmos_rvt l=40n nfin=2
Nring_sink ibv_sink ibv_sink vdd vdd pmos_rvt l=40n nfin=2
Nring_source ibv_source ibv_source vdd vdd pmos_rvt l=40n nfin=2

* pins through 2 kohm, as from a gate
rlo_up lo lo_up 2k
rhi_up hi hi_up 2k
rlo_dn lo lo_dn 2k
rhi_dn hi hi_dn 2k
rhi_upb hi hi_upb 2k
rlo_upb lo lo_upb 2k
rhi_dnb hi hi_dnb 2k
rlo_dnb lo lo_dnb 2k
ricp0 c0 icp0 2k
ricp1 c1 icp1 2k
ricp2 c2 icp2 2k
ramp_en hi amp_en 2k
rpump_en hi pump_en 2k

* Parked mirrors carry only leakage at -40 C: 10 Gohm a node (under 0.1 nA) steadies the solver
.options rshunt=1e10
.dc Vctrl 0 {vdd} {vstep}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump.txt v(xpark.vtrim) v(xpark.idle) i(vm_sink) i(vm_source)
.endc
.end
