* Doubled wire load on every net
.param cwire=0.30f
