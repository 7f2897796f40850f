* Noise of the ring's bias node and of one pump unit, with the pump parked at the lock point
.include noise_header.sp
.include noise_cells.sp
.include noise_point.sp

vdd vdd 0 dc {vdd}
vn nin 0 dc 0 ac 1

* the bias block with its real loads: the pump, and a copy of the ring's mirror diode
xbias ibias_vco ibias_amp iunit vdd 0 bias
xcp 0 vdd 0 vdd vpump icp0 icp1 icp2 vdd 0 iunit ibias_amp vdd 0 cp
vpump vpump 0 dc {vctrl_lock}
vi0 icp0 0 dc {icp0_v}
vi1 icp1 0 dc {icp1_v}
vi2 icp2 0 dc {icp2_v}
Cw_ibias_vco ibias_vco 0 {cwire}

.include noise_instances.sp
.include noise_analyses.sp
.end
