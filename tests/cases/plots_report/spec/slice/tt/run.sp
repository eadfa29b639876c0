* sram9t_16x16 column slice
.temp 25
.param vdd=1.8
.end
