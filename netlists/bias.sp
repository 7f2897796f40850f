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

* Unit current. The amplifier drives iunit until a copy of the pump's sink unit draws VDD/2 across the
* filter-kind resistor, so the pump's units are held to that copy alone. A PMOS pass device copied
* into the pump's diode put the mismatch of two near-threshold devices on I0 (-26% to +90% over ten
* seeds at 15 mV). The pass device now only feeds the diode, and its current does not matter.
Rd1 vdd ref {1meg*res_scale}
Rd2 ref vss {1meg*res_scale}
Nt tail n1 vss vss nmos_rvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ni1a da ref tail vss nmos_lvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}        ; lvt for headroom at ss_hot
Ni1b da ref tail vss nmos_lvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ni2a ga x tail vss nmos_lvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ni2b ga x tail vss nmos_lvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nl1a da da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl1b da da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl2a ga da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl2b ga da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Cc ga vdd {50f*cap_scale}     ; dominant pole of the servo
* Start-up of the unit current. The supply ramp couples ga to VDD and leaves iunit off, and at a low
* seed's core current the pair then took about 100 ns to pull ga down. While iunit is under about
* 0.25 V a skewed inverter turns on a pull-down on ga.
Nsu_p su_g iunit vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nsu_n su_g iunit vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nsu_k ga su_g vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Np iunit ga vdd vdd pmos_rvt l=100n nfin=10 delvtrand={agauss(0,mm_sigma,1)}      ; pass device into the pump's diode
Ru vdd x {25k*res_scale}

* four copies of the pump's sink unit, their cascode gates divided from iunit as in the pump
Nrc1 x vbnc_copy rc1 vss nmos_slvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nr11 rc1 iunit rs11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr12 rs11 iunit rs12 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr13 rs12 iunit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nrc2 x vbnc_copy rc2 vss nmos_slvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nr21 rc2 iunit rs21 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr22 rs21 iunit rs22 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr23 rs22 iunit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nrc3 x vbnc_copy rc3 vss nmos_slvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nr31 rc3 iunit rs31 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr32 rs31 iunit rs32 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr33 rs32 iunit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nrc4 x vbnc_copy rc4 vss nmos_slvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nr41 rc4 iunit rs41 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr42 rs41 iunit rs42 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nr43 rs42 iunit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Rrc1 iunit vbnc_copy {0.9meg*res_scale}
Rrc2 vbnc_copy vss {7.1meg*res_scale}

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
Cw_vbnc_copy vbnc_copy vss {cwire}
Cw_su_g su_g vss {cwire}
Cw_rc1 rc1 vss {cwire}
Cw_rs11 rs11 vss {cwire}
Cw_rs12 rs12 vss {cwire}
Cw_rc2 rc2 vss {cwire}
Cw_rs21 rs21 vss {cwire}
Cw_rs22 rs22 vss {cwire}
Cw_rc3 rc3 vss {cwire}
Cw_rs31 rs31 vss {cwire}
Cw_rs32 rs32 vss {cwire}
Cw_rc4 rc4 vss {cwire}
Cw_rs41 rs41 vss {cwire}
Cw_rs42 rs42 vss {cwire}
Cw_ibias_vco ibias_vco vss {cwire}
Cw_ibias_amp ibias_amp vss {cwire}
Cw_iunit iunit vss {cwire}
.ends
