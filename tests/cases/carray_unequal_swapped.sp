* 0.70 % on the second capacitor, 0.30 % on the third
.param e1=0 e2=0.007 e3=0.003
.include carray_standins.sp
