v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=key}
C {ipin.sym} 0 60 0 0 {name=p2 lab=t_key}
C {ipin.sym} 0 120 0 0 {name=p3 lab=test_sel}
C {ipin.sym} 0 180 0 0 {name=p4 lab=we_sel}
C {opin.sym} 0 240 0 0 {name=p5 lab=sl}
C {opin.sym} 0 300 0 0 {name=p6 lab=slb}
C {iopin.sym} 0 360 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 420 0 0 {name=p8 lab=vss}
T {key select} 270 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -40 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -40 0 0 {name=l2 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 -10 0 1 {name=l3 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 370 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {select inverter, no load to speak of} 520 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 90 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 60 0 1 {name=l5 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 330 90 0 0 {name=l6 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {min size} 520 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 220 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 190 0 1 {name=l9 sig_type=std_logic lab=key}
C {lab_pin.sym} 330 220 0 0 {name=l10 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 370 250 0 1 {name=l11 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 370 220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pin path, on when test_sel low} 520 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 350 0 0 {name=M4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 320 0 1 {name=l13 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 330 350 0 0 {name=l14 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 380 0 1 {name=l15 sig_type=std_logic lab=key}
C {lab_pin.sym} 370 350 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {p half of the pin gate} 520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 480 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 450 0 1 {name=l17 sig_type=std_logic lab=t_key}
C {lab_pin.sym} 330 480 0 0 {name=l18 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 510 0 1 {name=l19 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 370 480 0 1 {name=l20 sig_type=std_logic lab=vss}
T {test path} 520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 610 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 580 0 1 {name=l21 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 330 610 0 0 {name=l22 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 370 640 0 1 {name=l23 sig_type=std_logic lab=t_key}
C {lab_pin.sym} 370 610 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {p half of the test gate} 520 600 0 0 0.2 0.2 {}
T {key buffers} 1070 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -40 0 0 {name=M7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -40 0 0 {name=l26 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 1170 -10 0 1 {name=l27 sig_type=std_logic lab=k_n}
C {lab_pin.sym} 1170 -40 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {restores the mux level} 1320 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 90 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 60 0 1 {name=l29 sig_type=std_logic lab=k_n}
C {lab_pin.sym} 1130 90 0 0 {name=l30 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 1170 120 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 90 0 1 {name=l32 sig_type=std_logic lab=vss}
T {p twice n} 1320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 220 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 220 0 0 {name=l34 sig_type=std_logic lab=we_sel}
C {lab_pin.sym} 1170 250 0 1 {name=l35 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 1170 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {local copy keeps we_sel load small} 1320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 350 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 320 0 1 {name=l37 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 1130 350 0 0 {name=l38 sig_type=std_logic lab=we_sel}
C {lab_pin.sym} 1170 380 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {min size} 1320 340 0 0 0.2 0.2 {}
T {gates} 1870 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -40 0 0 {name=M11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 -70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -40 0 0 {name=l42 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 1970 -10 0 1 {name=l43 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 1970 -40 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {takes the mux node to save a stage on sl} 2120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 90 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 60 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 90 0 0 {name=l46 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 1970 120 0 1 {name=l47 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 1970 90 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {parallel p, one on at a time} 2120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 220 0 0 {name=M13
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 190 0 1 {name=l49 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 1930 220 0 0 {name=l50 sig_type=std_logic lab=k_mux}
C {lab_pin.sym} 1970 250 0 1 {name=l51 sig_type=std_logic lab=sl_s}
C {lab_pin.sym} 1970 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2-stack, twice the p width} 2120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 350 0 0 {name=M14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 320 0 1 {name=l53 sig_type=std_logic lab=sl_s}
C {lab_pin.sym} 1930 350 0 0 {name=l54 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 1970 380 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches M13} 2120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 480 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 450 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 480 0 0 {name=l58 sig_type=std_logic lab=k_n}
C {lab_pin.sym} 1970 510 0 1 {name=l59 sig_type=std_logic lab=slb_n}
C {lab_pin.sym} 1970 480 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {nand2 for slb} 2120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 610 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 580 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 610 0 0 {name=l62 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 1970 640 0 1 {name=l63 sig_type=std_logic lab=slb_n}
C {lab_pin.sym} 1970 610 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {as M12} 2120 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 740 0 0 {name=M17
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 710 0 1 {name=l65 sig_type=std_logic lab=slb_n}
C {lab_pin.sym} 1930 740 0 0 {name=l66 sig_type=std_logic lab=k_n}
C {lab_pin.sym} 1970 770 0 1 {name=l67 sig_type=std_logic lab=slb_s}
C {lab_pin.sym} 1970 740 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as M13} 2120 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 870 0 0 {name=M18
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 840 0 1 {name=l69 sig_type=std_logic lab=slb_s}
C {lab_pin.sym} 1930 870 0 0 {name=l70 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 1970 900 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 870 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as M14} 2120 860 0 0 0.2 0.2 {}
T {search line drivers} 2670 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -40 0 0 {name=M19
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 -70 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 -40 0 0 {name=l74 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 2770 -10 0 1 {name=l75 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2770 -40 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {50 fF line settles in about 0.2 ns at ss} 2920 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 90 0 0 {name=M20
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 60 0 1 {name=l77 sig_type=std_logic lab=sl}
C {lab_pin.sym} 2730 90 0 0 {name=l78 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 2770 120 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 90 0 1 {name=l80 sig_type=std_logic lab=vss}
T {rise and fall balanced} 2920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 220 0 0 {name=M21
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 190 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 220 0 0 {name=l82 sig_type=std_logic lab=slb_n}
C {lab_pin.sym} 2770 250 0 1 {name=l83 sig_type=std_logic lab=slb}
C {lab_pin.sym} 2770 220 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same as sl} 2920 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 350 0 0 {name=M22
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 320 0 1 {name=l85 sig_type=std_logic lab=slb}
C {lab_pin.sym} 2730 350 0 0 {name=l86 sig_type=std_logic lab=slb_n}
C {lab_pin.sym} 2770 380 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 350 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as M20} 2920 340 0 0 0.2 0.2 {}
