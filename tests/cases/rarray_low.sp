* R2/R1 0.50 % low
.param ea=-0.005 eb=0
.include rarray_standins.sp
