* the smaller capacitors 0.50 % high
.param e1=0 e2=0.005 e3=0.005
.include carray_standins.sp
