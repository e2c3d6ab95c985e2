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
C {iopin.sym} -300 -250 0 0 {name=p6 lab=nl}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vg}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
C {cam_store.sym} 100 -300 0 0 {name=xstore}
C {lab_pin.sym} 0 -360 0 0 {name=l52 sig_type=std_logic lab=wl}
C {lab_pin.sym} 0 -340 0 0 {name=l53 sig_type=std_logic lab=bl}
C {lab_pin.sym} 0 -320 0 0 {name=l54 sig_type=std_logic lab=blb}
C {lab_pin.sym} 0 -260 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -340 0 1 {name=l57 sig_type=std_logic lab=d}
C {lab_pin.sym} 200 -320 0 1 {name=l58 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -320 0 0 {name=M1
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -350 0 1 {name=l59 sig_type=std_logic lab=nl}
C {lab_pin.sym} 480 -320 0 0 {name=l60 sig_type=std_logic lab=db}
C {lab_pin.sym} 520 -290 0 1 {name=l61 sig_type=std_logic lab=mid_sl}
C {lab_pin.sym} 520 -320 0 1 {name=l62 sig_type=std_logic lab=vss}
T {1 um: one stack empties nl in 0.19 ns at ss, two fingers share the nl drain} 460 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=M2
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -150 0 1 {name=l63 sig_type=std_logic lab=mid_sl}
C {lab_pin.sym} 480 -120 0 0 {name=l64 sig_type=std_logic lab=sl}
C {lab_pin.sym} 520 -90 0 1 {name=l65 sig_type=std_logic lab=vg}
C {lab_pin.sym} 520 -120 0 1 {name=l66 sig_type=std_logic lab=vss}
T {as the device above} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=M3
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -350 0 1 {name=l67 sig_type=std_logic lab=nl}
C {lab_pin.sym} 980 -320 0 0 {name=l68 sig_type=std_logic lab=d}
C {lab_pin.sym} 1020 -290 0 1 {name=l69 sig_type=std_logic lab=mid_slb}
C {lab_pin.sym} 1020 -320 0 1 {name=l70 sig_type=std_logic lab=vss}
T {1 um: one stack empties nl in 0.19 ns at ss, two fingers share the nl drain} 960 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=M4
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -150 0 1 {name=l71 sig_type=std_logic lab=mid_slb}
C {lab_pin.sym} 980 -120 0 0 {name=l72 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1020 -90 0 1 {name=l73 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 -120 0 1 {name=l74 sig_type=std_logic lab=vss}
T {as the device above} 960 -70 0 0 0.2 0.2 {}
T {data devices on nl, search-line devices on vg

The footer pulls vg down fast at every segment 2 evaluation. A data device on vg would
see that edge through its whole channel and pull down the stored high node of every
matching cell (about 0.1 V at ss). On nl it sees the slower nl edge through its drain overlap only.} 400 20 0 0 0.2 0.2 {}
