* the largest capacitor 0.50 % low
.param e1=-0.005 e2=0 e3=0
.include carray_standins.sp
