* Drain-current noise of ring devices held at bias points taken across the cycle
.include noise_header.sp
.include noise_cells.sp
.include noise_point.sp

vdd vdd 0 dc {vdd}
vn nin 0 dc 0 ac 1

* each device drains through a noiseless 1 ohm into its bias level, so v(drain) reads its noise current
.include noise_instances.sp
.include noise_analyses.sp
.end
