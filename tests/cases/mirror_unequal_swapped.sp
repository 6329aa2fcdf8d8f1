* 1.50 % on the first output, 0.50 % on the last
.param e2=0.015 e3=0 e4=0.005
.include mirror_standins.sp
