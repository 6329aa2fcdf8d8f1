* 0.30 % on the second capacitor, 0.70 % on the third
.param e1=0 e2=0.003 e3=0.007
.include carray_standins.sp
