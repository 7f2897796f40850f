* Estimated wire load on every net
.param cwire=0.15f
