* Bias: beta multiplier with start-up for the pump, its unit current from VDD/2 across a filter-kind resistor, and the ring's current from a resistor
.subckt bias ibias_vco ibias_amp iunit vdd vss

* beta multiplier core, about 2 uA a branch at tt
Nc1 n1 n1 vss vss nmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}      ; long for output resistance
Nc2 pg n1 rs vss nmos_rvt l=100n nfin=4 delvtrand={agauss(0,mm_sigma,1)}       ; K = 4
Rs rs vss {34k*res_scale}
Nc3 n1 pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc4 pg pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* start-up: su stays high while n1 is low and pulls pg down
Ns1 pg su vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ns2 su vss vdd vdd pmos_rvt l=1u nfin=1 delvtrand={agauss(0,mm_sigma,1)}        ; weak pull-up, tens of nA once running
Ns3 su n1 vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* core outputs
Na1 ibias_amp pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}   ; sources 2 uA to the pump's replica amplifier

* ring current: VDD less the ring diode's Vsg, over a resistor
Rv ibias_vco vss {1.4k*res_scale}     ; about 160 uA at tt; a mirror of the core carried the core's noise into the ring

* unit current: the amplifier holds x at VDD/2 across the filter-kind resistor
Rd1 vdd ref {1meg*res_scale}
Rd2 ref vss {1meg*res_scale}
Nt tail n1 vss vss nmos_rvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ni1 da x tail vss nmos_lvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}        ; lvt for headroom at ss_hot
Ni2 ga ref tail vss nmos_lvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nl1 da da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl2 ga da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Cc ga vdd {50f*cap_scale}     ; dominant pole of the servo
Np x ga vdd vdd pmos_rvt l=100n nfin=10 delvtrand={agauss(0,mm_sigma,1)}          ; pass device
Ru x vss {100k*res_scale}
Nu iunit ga vdd vdd pmos_rvt l=100n nfin=10 delvtrand={agauss(0,mm_sigma,1)}      ; copy of the pass device into the pump's diode

* wire load
Cw_n1 n1 vss {cwire}
Cw_pg pg vss {cwire}
Cw_rs rs vss {cwire}
Cw_su su vss {cwire}
Cw_ref ref vss {cwire}
Cw_tail tail vss {cwire}
Cw_da da vss {cwire}
Cw_ga ga vss {cwire}
Cw_x x vss {cwire}
Cw_ibias_vco ibias_vco vss {cwire}
Cw_ibias_amp ibias_amp vss {cwire}
Cw_iunit iunit vss {cwire}
.ends
