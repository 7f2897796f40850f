* Ring tuning, one band: vctrl held at plateaus from 0 V to VDD
* Needs header.sp (corner), cells.sp (blocks) and case.sp (.param band0 band1 band2 max_step t_stop, and
* the plateaus as the source vc on vctrl)
.include header.sp
.include cells.sp
.include case.sp

vdd vdd 0 pwl(0 0 100p {vdd})
vb0 band0 0 pwl(0 0 100p {band0*vdd})
vb1 band1 0 pwl(0 0 100p {band1*vdd})
vb2 band2 0 pwl(0 0 100p {band2*vdd})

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
wrdata tuning.txt v(out)
.endc
.end
