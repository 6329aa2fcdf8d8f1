* the largest capacitor 0.20 % high, the second 0.40 % low and the third 0.10 % high, so per
* unit against the largest they read -0.5988 % and -0.0998 %
.param e1=0.002 e2=-0.004 e3=0.001
.include carray_standins.sp
