* Ring tuning, one band: vctrl swept from 0 V to VDD, slowly across the control window
* Needs header.sp (corner), cells.sp (blocks) and case.sp (.param band0 band1 band2 slow_rate max_step)
.include header.sp
.include cells.sp
.include case.sp

* sweep: held at 0 V and at VDD, fast outside 0.18 to 0.52 V and slow_rate inside
.param t_start=3n t_hold=0.3n t_hold_top=0.6n
.param fast_rate=60e6 top_rate=40e6
.param v_lo=0.18 v_hi=0.52
.param t_up={t_start + t_hold}
.param t_lo={t_up + v_lo/fast_rate}
.param t_hi={t_lo + (v_hi - v_lo)/slow_rate}
.param t_top={t_hi + (vdd - v_hi)/top_rate}
.param t_stop={t_top + t_hold_top}

vdd vdd 0 pwl(0 0 1n {vdd})
vc vctrl 0 pwl(0 0 {t_up} 0 {t_lo} {v_lo} {t_hi} {v_hi} {t_top} {vdd})
vb0 band0 0 pwl(0 0 1n {band0*vdd})
vb1 band1 0 pwl(0 0 1n {band1*vdd})
vb2 band2 0 pwl(0 0 1n {band2*vdd})

xbias ibias_vco ibias_amp iunit vdd 0 bias
xvco vctrl band0 band1 band2 ibias_vco out vdd 0 vco

* the ring's loads: prescaler clock, output /2, mux and buffer into the tile
xpre out mc pclk vdd 0 prescaler45
rmc mc 0 10k
xdiv2 out half vdd 0 div2
xmux out half sel muxout vdd 0 outmux
rsel sel 0 10k
xbuf muxout clk_out vdd 0 obuf
cload clk_out 0 20f

* the pump's diodes on the bias outputs
Namp ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=2
Nunit iunit iunit 0 0 nmos_rvt l=40n nfin=2

Cw_mc mc 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_ibias ibias_vco 0 {cwire}

.option method=trap
.tran 1p {t_stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata tuning.txt v(out) v(vctrl)
.endc
.end
