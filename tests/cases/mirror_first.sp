* 1.00 % high on the first output
.param e2=0.01 e3=0 e4=0
.include mirror_standins.sp
