v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=wl}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=bl}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=blb}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=sl}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=slb}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=up}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=dn}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
C {cam_store.sym} 100 -300 0 0 {name=xstore}
C {lab_pin.sym} 0 -360 0 0 {name=l25 sig_type=std_logic lab=wl}
C {lab_pin.sym} 0 -340 0 0 {name=l26 sig_type=std_logic lab=bl}
C {lab_pin.sym} 0 -320 0 0 {name=l27 sig_type=std_logic lab=blb}
C {lab_pin.sym} 0 -260 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -240 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -340 0 1 {name=l30 sig_type=std_logic lab=d}
C {lab_pin.sym} 200 -320 0 1 {name=l31 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -320 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -350 0 1 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 480 -320 0 0 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 520 -290 0 1 {name=l34 sig_type=std_logic lab=sl}
C {lab_pin.sym} 520 -320 0 1 {name=l35 sig_type=std_logic lab=vss}
T {minimum: g drives one gate and has 2 ns} 460 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -90 0 1 {name=l36 sig_type=std_logic lab=g}
C {lab_pin.sym} 480 -120 0 0 {name=l37 sig_type=std_logic lab=db}
C {lab_pin.sym} 520 -150 0 1 {name=l38 sig_type=std_logic lab=sl}
C {lab_pin.sym} 520 -120 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {minimum: passes a full high from sl} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -320 0 0 {name=M3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -350 0 1 {name=l40 sig_type=std_logic lab=g}
C {lab_pin.sym} 880 -320 0 0 {name=l41 sig_type=std_logic lab=db}
C {lab_pin.sym} 920 -290 0 1 {name=l42 sig_type=std_logic lab=slb}
C {lab_pin.sym} 920 -320 0 1 {name=l43 sig_type=std_logic lab=vss}
T {minimum: g drives one gate and has 2 ns} 860 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -90 0 1 {name=l44 sig_type=std_logic lab=g}
C {lab_pin.sym} 880 -120 0 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 -150 0 1 {name=l46 sig_type=std_logic lab=slb}
C {lab_pin.sym} 920 -120 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {minimum: passes a full high from slb} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -320 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -350 0 1 {name=l48 sig_type=std_logic lab=up}
C {lab_pin.sym} 1280 -320 0 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 -290 0 1 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 -320 0 1 {name=l51 sig_type=std_logic lab=vss}
T {1 um: m1 falls through 4 of these and the footer in 0.22 ns at ss} 1260 -270 0 0 0.2 0.2 {}
