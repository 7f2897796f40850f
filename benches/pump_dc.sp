* Pump sink and source DC currents by operating points, one instance with its own mismatch
* Needs header.sp (corner and seed), cells.sp, and steps.sp (mismatch sigma and the .control steps)
* that benches/pump_seeds.py writes.
.include header.sp
.include cells.sp

vsup vdd 0 {vdd}
vhi hi 0 {vdd}

* Switch pins through 2 kohm, as from a gate. Each complement follows its pin, so one source sweeps a
* side from parked to steered and every point starts from the one before.
vup up_src 0 0
Eupb upb_src 0 vdd up_src 1
vdn dn_src 0 0
Ednb dnb_src 0 vdd dn_src 1
rup up_src up 2k
rupb upb_src upb 2k
rdn dn_src dn 2k
rdnb dnb_src dnb 2k

* code pins
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
ricp0 c0 icp0 2k
ricp1 c1 icp1 2k
ricp2 c2 icp2 2k
ramp_en hi amp_en 2k
rpump_en hi pump_en 2k

* i(vctrl) is the current from vctrl into the pump's output
vctrl vctrl 0 0.35
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd 0 cp
xbias ibias_vco ibias_amp iunit vdd 0 bias
Nring ibias_vco ibias_vco vdd vdd pmos_rvt l=40n nfin=2

* parked mirrors carry only leakage at -40 C: 10 Gohm a node steadies the solver
.options rshunt=1e10
.include steps.sp
.end
