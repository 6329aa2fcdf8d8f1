* 0.70 % on the first ratio, 0.30 % on the second
.param ea=0.007 eb=0.003
.include rarray_standins.sp
