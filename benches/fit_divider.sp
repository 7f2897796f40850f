* Divider delay at N = 20: ring-like clock in, fb out into the detector's input
* Needs header.sp, cells.sp (with div.sp) and case.sp (.param period)
.include header.sp
.include cells.sp
.include case.sp

* N = 4P + S with P = 5 and S = 0
.param p0=1 p1=0 s0=0 s1=0
.param edge=15p frames=1
vsup vdd 0 pwl(0 0 50p {vdd})
vdrv vdrv 0 pwl(0 0 50p {vdd})
vhi hi 0 pwl(0 0 50p {vdd})
vlo lo 0 0
rp0 hi p0 10k
rp1 lo p1 10k
rs0 lo s0 10k
rs1 lo s1 10k
vsrc src 0 pulse(0 {vdd} 100p {edge} {edge} {period/2 - edge} {period})

* two inverters give the clock the edges of the ring's output buffer
nsp1 drv1 src vdrv vdrv pmos_lvt l=20n nfin=3
nsn1 drv1 src 0 0 nmos_lvt l=20n nfin=3
nsp2 in drv1 vdrv vdrv pmos_lvt l=20n nfin=6
nsn2 in drv1 0 0 nmos_lvt l=20n nfin=6
cw1 drv1 0 {cwire}
cw2 in 0 {cwire}

xdiv in p0 p1 s0 s1 fb vdd 0 div

* detector input buffer as the load
nln fbl fb 0 0 nmos_lvt l=20n nfin=2
nlp fbl fb vdd vdd pmos_lvt l=20n nfin=2
cw3 fbl 0 {cwire}

.option method=trap
.tran 1p {(frames + 1.5)*20*period} 0 {period/100}
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.txt v(in) v(fb)
.endc
.end
