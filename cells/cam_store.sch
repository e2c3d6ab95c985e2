v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=wl}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=bl}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=blb}
C {opin.sym} -200 -310 0 0 {name=p4 lab=d}
C {opin.sym} -200 -280 0 0 {name=p5 lab=db}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -290 0 1 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 180 -320 0 0 {name=l2 sig_type=std_logic lab=db}
C {lab_pin.sym} 220 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum: access wins the write at sf, cold} 160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -150 0 1 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 180 -120 0 0 {name=l6 sig_type=std_logic lab=db}
C {lab_pin.sym} 220 -90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2x access: holds 0 if precharge returns before wl falls} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=M3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -290 0 1 {name=l9 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 -320 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 -350 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum: access wins the write at sf, cold} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -150 0 1 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 -120 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 -90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2x access: holds 0 if precharge returns before wl falls} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=M5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -350 0 1 {name=l17 sig_type=std_logic lab=bl}
C {lab_pin.sym} 980 -320 0 0 {name=l18 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1020 -290 0 1 {name=l19 sig_type=std_logic lab=d}
C {lab_pin.sym} 1020 -320 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum: bitlines are only written} 960 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -150 0 1 {name=l21 sig_type=std_logic lab=blb}
C {lab_pin.sym} 980 -120 0 0 {name=l22 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1020 -90 0 1 {name=l23 sig_type=std_logic lab=db}
C {lab_pin.sym} 1020 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum: bitlines are only written} 960 -70 0 0 0.2 0.2 {}
