* SNALP analog top: detector, pump, filter, ladder, comparator, oscillator, dividers and output path
.subckt snalp_analog ref_clk fb above band0 band1 band2 icp0 icp1 icp2 p0 p1 s0 s1
+ amp_en pump_en cal_en tap0 tap1 tap2 tap3 out_sel clk_out vdd vss

* bias
xbias ibias_vco ibias_amp iunit vdd vss bias

* detector, pump, filter, calibration ladder and control comparator
xpfd ref_clk fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd vss cp
xlpf vctrl vss lpf
xvcal vctrl cal_en tap0 tap1 tap2 tap3 vtap vdd vss vcal
xvcmp vctrl vtap ref_clk above vdd vss vcmp

* oscillator and feedback divider
xvco vctrl band0 band1 band2 ibias_vco vco vdd vss vco
xdiv vco p0 p1 s0 s1 fb vdd vss div

* output path
xdiv2 vco half vdd vss div2
xmux vco half out_sel muxout vdd vss outmux
xbuf muxout clk_out vdd vss obuf
.ends
