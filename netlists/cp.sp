* Charge pump: cascode current steering, an idle-node buffer and a replica matching servo

* Shared gates
.subckt cp_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nn y a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

.subckt cp_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Npb y b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nna y a m vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nnb m b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Cw_m m vss {cwire}
.ends

.subckt cp_nor2 a b y vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Npb y b m vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Nna y a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nnb y b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Cw_m m vss {cwire}
.ends

* Bias gate multiplexers: pass the bias when en is high, else park the gate at a rail
.subckt cp_gate_n bias en enb g vdd vss
Nn bias en g vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Np bias enb g vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Noff g enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

.subckt cp_gate_p bias en enb g vdd vss
Nn bias en g vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Np bias enb g vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Noff g en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
.ends

* Sink unit, I0: three-device stack under a cascode. The mismatch is per device, whatever its
* size, so the stack is made of small devices in series to average it
.subckt cp_sink_unit d vbn vbnc vss
Nc d vbnc a vss nmos_slvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
N1 a vbn s1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2 s1 vbn s2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N3 s2 vbn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Cw_a a vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
.ends

* Source unit: a fixed stack of I0/2 and a trim stack of 0 to I0 under one cascode
.subckt cp_source_unit d vbp vtrim vbpc vdd
Nc d vbpc a vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
N1 a vbp s1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N2 s1 vbp s2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N3 s2 vbp s3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
N4 s3 vbp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt1 a vtrim t1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nt2 t1 vtrim vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Cw_a a vdd {cwire}
Cw_s1 s1 vdd {cwire}
Cw_s2 s2 vdd {cwire}
Cw_s3 s3 vdd {cwire}
Cw_t1 t1 vdd {cwire}
.ends

.subckt cp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias vdd vss

* Control inversions
Xi0 icp0 icp0b vdd vss cp_inv
Xi1 icp1 icp1b vdd vss cp_inv
Xi2 icp2 icp2b vdd vss cp_inv
Xia amp_en amp_enb vdd vss cp_inv
Xip pump_en pump_dis vdd vss cp_inv

* Unit current reference, cascoded diode
Ndc iunit vbncd yn vss nmos_slvt l=40n nfin=2 delvtrand={agauss(0,mm_sigma,1)}    ; gate from its own divider, below
Nd1 yn iunit sn1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nd2 sn1 iunit sn2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nd3 sn2 iunit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* Cascode gates: each divided down from its own stack's diode, so a threshold spread moves the
* gate with the stack it sits on. The first cut took them from the bias block's 2 uA through three
* single-device mirrors, and 15 mV of mismatch moved vbnc from 0.12 to 0.64 V over ten seeds.
* The NMOS dividers hang on iunit, inside the bias block's servo. The unit diode's own cascode takes
* its gate from a divider with no capacitor, so the servo does not wait on Cbyn; with one shared
* 0.8 Mohm divider, Cbyn left a 160 ns tail on I0 after a 100 ps supply ramp. The units' divider is a
* quarter of the PMOS one's impedance, so vbnc settles in about 40 ns. Each divider's 0.2 uA comes from
* the servo's pass device, not from the unit diode's current.
Rvn1 iunit vbnc {225k*res_scale}        ; vbnc at 0.89 of the unit diode, about 0.37 V at tt
Rvn2 vbnc vss {1.775meg*res_scale}
Rdn1 iunit vbncd {225k*res_scale}       ; the same ratio for the unit diode's cascode
Rdn2 vbncd vss {1.775meg*res_scale}
Rvp1 vdd vbpc {6.6meg*res_scale}        ; vbpc 0.82 of the source diode's drop below VDD
Rvp2 vbpc vbp {1.4meg*res_scale}
* Each cascode gate is a node of 0.2 to 1.2 Mohm, and every switch turn kicks it through the cascodes'
* gate capacitance. With vbnc at 0.8 Mohm and no capacitor, at ff_hot, pulses at code 4 from 0.20 V
* downward walked vbnc by 33 mV, and the
* sink's charge there read 5.0% off its DC current. 200 fF holds the walk to 0.3 mV (4.1%). Each sits
* before the code's pass gates, so a code change only shares charge with it.
Cbyn vbnc vss {0.2p*cap_scale}          ; 40 ns with the divider, several pulse trains
Cbyp vbpc vdd {0.2p*cap_scale}

* The bias block's amplifier current ends in a diode: no level is taken from it now
Nib ibias ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* Source bias: two sink units into four cascoded copies of the fixed stack, I0/2 each
Xr1 vbp iunit vbnc vss cp_sink_unit
Xr2 vbp iunit vbnc vss cp_sink_unit
Npdc1 vbp vbpc ap1 vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Npd11 ap1 vbp sp11 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd12 sp11 vbp sp12 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd13 sp12 vbp sp13 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd14 sp13 vbp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npdc2 vbp vbpc ap2 vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Npd21 ap2 vbp sp21 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd22 sp21 vbp sp22 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd23 sp22 vbp sp23 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd24 sp23 vbp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npdc3 vbp vbpc ap3 vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Npd31 ap3 vbp sp31 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd32 sp31 vbp sp32 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd33 sp32 vbp sp33 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd34 sp33 vbp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npdc4 vbp vbpc ap4 vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Npd41 ap4 vbp sp41 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd42 sp41 vbp sp42 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd43 sp42 vbp sp43 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Npd44 sp43 vbp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* Code groups: cascode gates of the switched units
Xgn0 vbnc icp0 icp0b vbnc0 vdd vss cp_gate_n
Xgn1 vbnc icp1 icp1b vbnc1 vdd vss cp_gate_n
Xgn2 vbnc icp2 icp2b vbnc2 vdd vss cp_gate_n
Xgp0 vbpc icp0 icp0b vbpc0 vdd vss cp_gate_p
Xgp1 vbpc icp1 icp1b vbpc1 vdd vss cp_gate_p
Xgp2 vbpc icp2 icp2b vbpc2 vdd vss cp_gate_p

* Sink, I0 (code + 1)
Xs0 nsum iunit vbnc vss cp_sink_unit
Xs1 nsum iunit vbnc0 vss cp_sink_unit
Xs2 nsum iunit vbnc1 vss cp_sink_unit
Xs3 nsum iunit vbnc1 vss cp_sink_unit
Xs4 nsum iunit vbnc2 vss cp_sink_unit
Xs5 nsum iunit vbnc2 vss cp_sink_unit
Xs6 nsum iunit vbnc2 vss cp_sink_unit
Xs7 nsum iunit vbnc2 vss cp_sink_unit

* Source, I0 (code + 1)
Xp0 psum vbp vtrim vbpc vdd cp_source_unit
Xp1 psum vbp vtrim vbpc0 vdd cp_source_unit
Xp2 psum vbp vtrim vbpc1 vdd cp_source_unit
Xp3 psum vbp vtrim vbpc1 vdd cp_source_unit
Xp4 psum vbp vtrim vbpc2 vdd cp_source_unit
Xp5 psum vbp vtrim vbpc2 vdd cp_source_unit
Xp6 psum vbp vtrim vbpc2 vdd cp_source_unit
Xp7 psum vbp vtrim vbpc2 vdd cp_source_unit

* Switch drive. The gating keeps up and upb on matched two-input gates, so their skew carries
* through, and pump_en low parks both currents in the idle branch.
Xgsk_on upb pump_dis sink_on vdd vss cp_nor2
Xgsk_off up pump_en sink_off vdd vss cp_nand2
Xgsr_on dn pump_en src_on_b vdd vss cp_nand2
Xgsr_off dnb pump_dis src_off_b vdd vss cp_nor2

* Steering pairs: up takes the sink onto vctrl, dn the source (the ring's gain is negative)
Nsk_out vctrl sink_on nsum vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nsk_idle idle sink_off nsum vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nsr_out vctrl src_on_b psum vdd pmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm_sigma,1)}
Nsr_idle idle src_off_b psum vdd pmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm_sigma,1)}

* Matching servo. A replica of one unit a side carries both currents into its own node, and a
* transconductor trims the source until that node sits at vctrl, so the two currents are equal at
* the control voltage. No pulse reaches the replica, so a long pulse leaves the trim alone. Two
* complementary pairs share the work (NMOS above about 0.3 V, PMOS below about 0.4 V), so the input
* covers 0.20 to 0.50 V at 0.665 V. Each pair gives a difference current about a fixed centre (I0 into
* the trim reference), so a pair that runs out of headroom drops out and leaves the centre where it
* was. The trim is bounded by the tails: a source unit runs from its fixed stack alone (about 0.4 I0)
* to about 1.9 I0 with one pair working, 2.9 I0 with both, and at a rail the source keeps at least its
* fixed stack. amp_en low turns the tails off and leaves the centre alone, which nominally gives I0 a
* unit.
Cidle idle vss {0.5p*cap_scale}

* Debug park: with amp_en low the follower is off, and the parked units' mismatch (up to about 5 uA at
* code 3) walked the idle node to a rail in about 150 ns, so the debug figures followed the hold. A
* divider to VDD/2 then holds it at a fixed level; its switches are off in normal mode, so no current
* flows there and the follower alone holds the node.
* The two switches take no mismatch draw: each is a few hundred ohm in series with 10 kohm, and a draw
* here would shift every later device's draw and so give each seed new offsets.
Npark_p park_h amp_en vdd vdd pmos_lvt l=20n nfin=4     ; a few hundred ohm, small against the divider
Rpark_h park_h idle {10k*res_scale}     ; 5 kohm Thevenin: 5 uA of mismatch moves the node 25 mV
Rpark_l idle park_l {10k*res_scale}     ; 35 uA from VDD in debug mode only, about 24 uW
Npark_n park_l amp_enb vss vss nmos_lvt l=20n nfin=4

* replica, always on
Xrep_sink rep iunit vbnc vss cp_sink_unit
Xrep_source rep vbp vtrim vbpc vdd cp_source_unit
* The servo must move the replica's node whenever vctrl moves, and the units driving vctrl take
* (code + 1) times that charge through the shared trim, so the node's capacitor is kept small.
Crep rep vss {30f*cap_scale}

* The servo compares the replica with vctrl through a 100 ns low-pass, so the filter resistor's step
* during a pulse (about 0.1 V at code 3) does not move the trim of the units that are driving it
Ravg vctrl vctrl_avg {1meg*res_scale}
Cavg vctrl_avg vss {0.1p*cap_scale}

* Idle buffer: a unity-gain follower of vctrl that feeds the current that a pulse takes from the idle
* branch. Two complementary halves cover the window, as in the servo, and each tail carries about
* 16 I0, twice code 7's current, so the follower's error stays a few tens of mV while it delivers it.
* Its tails share the servo's gates, so amp_en low turns it off as well.
* Each half's output mirror is 12 fins a side, three times its input pair's, so that it delivers a parked
* code-7 current with little drop near its rail: at 4 fins the idle node sat 100 mV under vctrl at
* 0.50 V (ss_hot, code 7, the sink parked) and 44 mV over it at 0.10 V (tt), and each pulse then shared
* charge across that step.
* NMOS half
Nbtn1 btn tailn_g sbtn1 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nbtn2 sbtn1 tailn_g sbtn2 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nbtn3 sbtn2 tailn_g vss vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mm_sigma,1)}
Nbn1 bnd vctrl btn vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nbn2 idle idle btn vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nbnl bnd bnd vdd vdd pmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm_sigma,1)}
Nbno idle bnd vdd vdd pmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm_sigma,1)}
* PMOS half
Nbtp1 btp tailp_g sbtp1 vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nbtp2 sbtp1 tailp_g sbtp2 vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nbtp3 sbtp2 tailp_g sbtp3 vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nbtp4 sbtp3 tailp_g vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm_sigma,1)}
Nbp1 bpd vctrl btp vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nbp2 idle idle btp vdd pmos_slvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nbpl bpd bpd vss vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm_sigma,1)}
Nbpo idle bpd vss vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm_sigma,1)}

* trim reference: two copies of the units' trim stack, cascoded like them
Ntdc1 vtrim vbpc atd1 vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Ntd11 atd1 vtrim td1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ntd12 td1 vtrim vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ntdc2 vtrim vbpc atd2 vdd pmos_slvt l=40n nfin=3 delvtrand={agauss(0,mm_sigma,1)}
Ntd21 atd2 vtrim td2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ntd22 td2 vtrim vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* tail gates, off with amp_en low; each pair's source is then lifted to the far rail so it
* stays off whatever its inputs
Xgtn iunit amp_en amp_enb tailn_g vdd vss cp_gate_n
Xgtp vbp amp_en amp_enb tailp_g vdd vss cp_gate_p
Nclampn tailn amp_en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Nclampp tailp amp_enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* centre of the trim, I0 into the reference: also the whole trim in debug mode
Ntc1 vtrim iunit stc1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ntc2 stc1 iunit stc2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}
Ntc3 stc2 iunit vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mm_sigma,1)}

* NMOS pair, both sides folded through mirrors so that vtrim can swing down to the rail:
* the net current it draws from vtrim is I(vctrl side) - I(idle side)
Ntn1 tailn tailn_g stn1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ntn2 stn1 tailn_g stn2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Ntn3 stn2 tailn_g vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nan1 loadi rep tailn vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nan2 loadv vctrl_avg tailn vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nli loadi loadi vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nlio vtrim loadi vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nlv loadv loadv vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nlvo pull loadv vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Npl pull pull vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nplo vtrim pull vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* PMOS pair, both sides folded through NMOS mirrors so that vtrim is free of its headroom:
* the net current it draws from vtrim is I(idle side) - I(vctrl side)
Ntp1 tailp tailp_g stp1 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Ntp2 stp1 tailp_g stp2 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Ntp3 stp2 tailp_g stp3 vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Ntp4 stp3 tailp_g vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nap1 fold_pull rep tailp vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nap2 fold_push vctrl_avg tailp vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nfl fold_pull fold_pull vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nflo vtrim fold_pull vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nfh fold_push fold_push vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nfho push fold_push vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nph push push vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Npho vtrim push vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}

* Wire load
Cw_icp0b icp0b vss {cwire}
Cw_icp1b icp1b vss {cwire}
Cw_icp2b icp2b vss {cwire}
Cw_amp_enb amp_enb vss {cwire}
Cw_pump_dis pump_dis vss {cwire}
Cw_vbnc vbnc vss {cwire}
Cw_vbncd vbncd vss {cwire}
Cw_yn yn vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_vbpc vbpc vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_ap1 ap1 vss {cwire}
Cw_sp11 sp11 vss {cwire}
Cw_sp12 sp12 vss {cwire}
Cw_sp13 sp13 vss {cwire}
Cw_ap2 ap2 vss {cwire}
Cw_sp21 sp21 vss {cwire}
Cw_sp22 sp22 vss {cwire}
Cw_sp23 sp23 vss {cwire}
Cw_ap3 ap3 vss {cwire}
Cw_sp31 sp31 vss {cwire}
Cw_sp32 sp32 vss {cwire}
Cw_sp33 sp33 vss {cwire}
Cw_ap4 ap4 vss {cwire}
Cw_sp41 sp41 vss {cwire}
Cw_sp42 sp42 vss {cwire}
Cw_sp43 sp43 vss {cwire}
Cw_vbnc0 vbnc0 vss {cwire}
Cw_vbnc1 vbnc1 vss {cwire}
Cw_vbnc2 vbnc2 vss {cwire}
Cw_vbpc0 vbpc0 vss {cwire}
Cw_vbpc1 vbpc1 vss {cwire}
Cw_vbpc2 vbpc2 vss {cwire}
Cw_nsum nsum vss {cwire}
Cw_psum psum vss {cwire}
Cw_sink_on sink_on vss {cwire}
Cw_sink_off sink_off vss {cwire}
Cw_src_on_b src_on_b vss {cwire}
Cw_src_off_b src_off_b vss {cwire}
Cw_idle idle vss {cwire}
Cw_park_h park_h vss {cwire}
Cw_park_l park_l vss {cwire}
Cw_vtrim vtrim vss {cwire}
Cw_atd1 atd1 vss {cwire}
Cw_td1 td1 vss {cwire}
Cw_atd2 atd2 vss {cwire}
Cw_td2 td2 vss {cwire}
Cw_tailn_g tailn_g vss {cwire}
Cw_tailp_g tailp_g vss {cwire}
Cw_loadi loadi vss {cwire}
Cw_loadv loadv vss {cwire}
Cw_pull pull vss {cwire}
Cw_tailn tailn vss {cwire}
Cw_tailp tailp vss {cwire}
Cw_fold_pull fold_pull vss {cwire}
Cw_fold_push fold_push vss {cwire}
Cw_push push vss {cwire}
Cw_stn1 stn1 vss {cwire}
Cw_stn2 stn2 vss {cwire}
Cw_stp1 stp1 vss {cwire}
Cw_stp2 stp2 vss {cwire}
Cw_stp3 stp3 vss {cwire}
Cw_stc1 stc1 vss {cwire}
Cw_stc2 stc2 vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_rep rep vss {cwire}
Cw_vctrl_avg vctrl_avg vss {cwire}
Cw_btn btn vss {cwire}
Cw_sbtn1 sbtn1 vss {cwire}
Cw_sbtn2 sbtn2 vss {cwire}
Cw_bnd bnd vss {cwire}
Cw_btp btp vss {cwire}
Cw_sbtp1 sbtp1 vss {cwire}
Cw_sbtp2 sbtp2 vss {cwire}
Cw_sbtp3 sbtp3 vss {cwire}
Cw_bpd bpd vss {cwire}
.ends
