* Bias: beta multiplier with start-up for the pump, its unit current from VDD/2 across a filter-kind resistor, and the ring's current from a resistor
.subckt bias ibias_vco ibias_amp iunit vdd vss

* Beta-multiplier core, K = 16, about 2 uA a branch at tt. Each device is four instances, so the
* offset of the four sides averages to about 15 mV at 15 mV a device, against a ln K term of about
* 70 to 120 mV from -40 to 125 C: the core keeps its running point at every draw.
Nc1a n1 n1 vss vss nmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc1b n1 n1 vss vss nmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc1c n1 n1 vss vss nmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc1d n1 n1 vss vss nmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc2a pg n1 rs vss nmos_rvt l=100n nfin=16 delvtrand={agauss(0,mm_sigma,1)}     ; 16 times Nc1's fins
Nc2b pg n1 rs vss nmos_rvt l=100n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nc2c pg n1 rs vss nmos_rvt l=100n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nc2d pg n1 rs vss nmos_rvt l=100n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Rs rs vss {47k*res_scale}
Nc3a n1 pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc3b n1 pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc3c n1 pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc3d n1 pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc4a pg pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc4b pg pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc4c pg pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nc4d pg pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* start-up: su stays high while n1 is low and pulls pg down
Ns1 pg su vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ns2 su vss vdd vdd pmos_rvt l=1u nfin=1 delvtrand={agauss(0,mm_sigma,1)}        ; weak pull-up, tens of nA once running
Ns3 su n1 vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* core output: about 2 uA to the pump's ibias pin, one instance for each of Nc4's
Na1a ibias_amp pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Na1b ibias_amp pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Na1c ibias_amp pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Na1d ibias_amp pg vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* ring current: VDD less the ring diode's Vsg, over a resistor
Rv ibias_vco vss {1.4k*res_scale}     ; about 160 uA at tt; a mirror of the core carried the core's noise into the ring

* Unit current. The amplifier drives iunit until a copy of the pump's sink unit draws VDD/2 across the
* filter-kind resistor, so the pump's units are held to that copy alone. A PMOS pass device copied
* into the pump's diode put the mismatch of two near-threshold devices on I0 (-26% to +90% over ten
* seeds at 15 mV). The pass device now only feeds the diode, and its current does not matter.
Rd1 vdd ref {1meg*res_scale}
Rd2 ref vss {1meg*res_scale}

* The pair's tail is a resistor, so no draw of a mirror can starve it: 2.0 to 3.2 uA over the corners.
* While the loop is off, x sits at VDD, the tail node rises with it and the x side pulls ga down
* with about three times that current, so the servo starts itself with no device on ga.
Rt tail vss {60k*res_scale}
Ni1a da ref tail vss nmos_slvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}       ; slvt leaves 0.13 V on Rt at ss_hot
Ni1b da ref tail vss nmos_slvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ni2a ga x tail vss nmos_slvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ni2b ga x tail vss nmos_slvt l=100n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nl1a da da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl1b da da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl2a ga da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nl2b ga da vdd vdd pmos_rvt l=100n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* Compensation. The loop has poles at ga, at iunit (the pump's unit diode under every unit's gate and
* the follower's tail gates) and at x. Cc makes ga dominant and Rz puts a zero near 400 MHz, under the
* iunit pole, so the crossover (about 35 MHz at ss_hot, 300 MHz at ff_cold) keeps 75 degrees or more.
Cc ga gz {400f*cap_scale}
Rz gz vdd {1k*res_scale}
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
Rrc1 iunit vbnc_copy {225k*res_scale}
Rrc2 vbnc_copy vss {1.775meg*res_scale}

* Starting guess for operating points. The core and the servo each have a second, dead solution,
* and from a cold guess ngspice's operating point often fell into it at ff_cold. Transients from a
* supply ramp do not use it: there the start-up devices and the tail do the work.
.nodeset v(n1)=0.34 v(pg)=0.37 v(rs)=0.09 v(su)=0.01 v(x)=0.35 v(ga)=0.38 v(tail)=0.16

* wire load
Cw_n1 n1 vss {cwire}
Cw_pg pg vss {cwire}
Cw_rs rs vss {cwire}
Cw_su su vss {cwire}
Cw_ref ref vss {cwire}
Cw_tail tail vss {cwire}
Cw_da da vss {cwire}
Cw_ga ga vss {cwire}
Cw_gz gz vss {cwire}
Cw_x x vss {cwire}
Cw_vbnc_copy vbnc_copy vss {cwire}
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
