* 0.30 % on the first ratio, 0.70 % on the second
.param ea=0.003 eb=0.007
.include rarray_standins.sp
