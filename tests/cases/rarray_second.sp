* 10R2/20R1 0.50 % high
.param ea=0 eb=0.005
.include rarray_standins.sp
