* 0.50 % on the first output, 1.50 % on the last
.param e2=0.005 e3=0 e4=0.015
.include mirror_standins.sp
