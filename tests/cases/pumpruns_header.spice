* ss
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
