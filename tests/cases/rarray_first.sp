* R2/R1 0.50 % high
.param ea=0.005 eb=0
.include rarray_standins.sp
