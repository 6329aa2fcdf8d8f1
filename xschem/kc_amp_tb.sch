v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {kc_amp.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 320 -40 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} 320 -20 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} 320 20 0 0 {name=p3 lab=vcm}
C {devices/lab_pin.sym} 320 40 0 0 {name=p4 lab=ibias}
C {devices/lab_pin.sym} 480 -10 0 1 {name=p5 lab=outp}
C {devices/lab_pin.sym} 480 10 0 1 {name=p6 lab=outn}
C {devices/lab_pin.sym} 400 -80 0 0 {name=p7 lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=p8 lab=0}
C {devices/lab_pin.sym} 330 80 0 0 {name=p23 lab=0}
C {devices/lab_pin.sym} 340 80 0 0 {name=p24 lab=0}
C {devices/lab_pin.sym} 350 80 0 0 {name=p25 lab=0}
C {devices/lab_pin.sym} 360 80 0 0 {name=p26 lab=0}
C {devices/lab_pin.sym} 370 80 0 0 {name=p27 lab=0}
C {devices/lab_pin.sym} 380 80 0 0 {name=p28 lab=0}
C {devices/lab_pin.sym} 390 80 0 0 {name=p29 lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=vsupply value="'vdd'"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=p10 lab=0}
C {devices/vsource.sym} 80 0 0 0 {name=vref value="'vdd/2'"}
C {devices/lab_pin.sym} 80 -30 0 0 {name=p11 lab=vcm}
C {devices/lab_pin.sym} 80 30 0 0 {name=p12 lab=0}
C {devices/vsource.sym} 160 0 0 0 {name=vinp value="'vdd/2' ac 0.5"}
C {devices/lab_pin.sym} 160 -30 0 0 {name=p13 lab=inp}
C {devices/lab_pin.sym} 160 30 0 0 {name=p14 lab=0}
C {devices/vsource.sym} 240 0 0 0 {name=vinn value="'vdd/2' ac -0.5"}
C {devices/lab_pin.sym} 240 -30 0 0 {name=p15 lab=inn}
C {devices/lab_pin.sym} 240 30 0 0 {name=p16 lab=0}
C {devices/isource.sym} 0 160 0 0 {name=ibias value=5u}
C {devices/lab_pin.sym} 0 130 0 0 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 0 190 0 0 {name=p18 lab=ibias}
C {devices/capa.sym} 560 160 0 0 {name=cloadp value=10p m=1}
C {devices/lab_pin.sym} 560 130 0 0 {name=p19 lab=outp}
C {devices/lab_pin.sym} 560 190 0 0 {name=p20 lab=0}
C {devices/capa.sym} 640 160 0 0 {name=cloadn value=10p m=1}
C {devices/lab_pin.sym} 640 130 0 0 {name=p21 lab=outn}
C {devices/lab_pin.sym} 640 190 0 0 {name=p22 lab=0}
C {devices/code_shown.sym} 0 260 0 0 {name=control only_toplevel=false value="
.param vdd=1.5
.option noopiter
.control
op
let tb_vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
ac lin 1 1k 1k
let tb_gain_vv = abs(v(outp) - v(outn))
print tb_gain_vv
setplot op1
print tb_vocm_mv
.endc
"}
