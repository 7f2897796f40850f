* Output buffer: four tapered inverters into the tile load
.subckt obuf in out vdd vss
Np1 o1 in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Nn1 o1 in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mm_sigma,1)}
Np2 o2 o1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mm_sigma,1)}
Np3 o3 o2 vdd vdd pmos_lvt l=20n nfin=10 delvtrand={agauss(0,mm_sigma,1)}
Nn3 o3 o2 vss vss nmos_lvt l=20n nfin=10 delvtrand={agauss(0,mm_sigma,1)}
Np4 out o3 vdd vdd pmos_lvt l=20n nfin=24 delvtrand={agauss(0,mm_sigma,1)}
Nn4 out o3 vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,mm_sigma,1)}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_out out vss {cwire}
.ends
