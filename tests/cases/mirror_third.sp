* 1.00 % high on the third output
.param e2=0 e3=0.01 e4=0
.include mirror_standins.sp
