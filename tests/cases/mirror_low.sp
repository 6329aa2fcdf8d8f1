* 0.80 % low on the third output, 0.30 % high on the last
.param e2=0 e3=-0.008 e4=0.003
.include mirror_standins.sp
