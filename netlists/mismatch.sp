* Threshold mismatch sigma, drawn per transistor from the run seed
.param mm_sigma=0
