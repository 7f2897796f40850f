* Loop filter
.subckt lpf vctrl vss
R1 vctrl nz {7.5k*res_scale}      ; Icp R near 0.1 V puts tt N = 20 at code 3 and leaves code 7 for ss_hot N = 24
C1 nz vss {10.7p*cap_scale}       ; R C1 = 80 ns, zero near 2 MHz, kept for the relock tail
C2 vctrl vss {0.27p*cap_scale}    ; C1/C2 = 40 brings the -3 dB point to about 1.5 times the crossover; smaller passes more reference ripple
Cw_nz nz vss {cwire}
.ends
