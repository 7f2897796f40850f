* Loop filter
.subckt lpf vctrl vss
R1 vctrl nz {7.5k*res_scale}      ; code 3 at tt N = 20 for the measured -9.6 GHz/V, code 7 left for ss_hot N = 24
C1 nz vss {10.7p*cap_scale}       ; R C1 = 80 ns, zero near 2 MHz
C2 vctrl vss {0.67p*cap_scale}    ; C1/C2 = 16, ripple pole above the crossover
Cw_nz nz vss {cwire}
.ends
