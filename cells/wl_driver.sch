v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=wr_addr[3:0]}
C {ipin.sym} 0 60 0 0 {name=p2 lab=t_addr[3:0]}
C {ipin.sym} 0 120 0 0 {name=p3 lab=test_sel}
C {ipin.sym} 0 180 0 0 {name=p4 lab=we_sel}
C {ipin.sym} 0 240 0 0 {name=p5 lab=evl}
C {opin.sym} 0 300 0 0 {name=p6 lab=wl[15:0]}
C {iopin.sym} 0 360 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 420 0 0 {name=p8 lab=vss}
T {address select} 270 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -40 0 0 {name=M1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -40 0 0 {name=l2 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 -10 0 1 {name=l3 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 370 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives eight gates} 520 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 90 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 60 0 1 {name=l5 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 330 90 0 0 {name=l6 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {p twice n} 520 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 220 0 0 {name=M3[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 190 0 1 {name=l9 sig_type=std_logic lab=wr_addr[3:0]}
C {lab_pin.sym} 330 220 0 0 {name=l10 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 370 250 0 1 {name=l11 sig_type=std_logic lab=a_mux[3:0]}
C {lab_pin.sym} 370 220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pin path, on when test_sel low} 520 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 350 0 0 {name=M4[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 320 0 1 {name=l13 sig_type=std_logic lab=a_mux[3:0]}
C {lab_pin.sym} 330 350 0 0 {name=l14 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 380 0 1 {name=l15 sig_type=std_logic lab=wr_addr[3:0]}
C {lab_pin.sym} 370 350 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {p half of the pin gate} 520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 480 0 0 {name=M5[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 450 0 1 {name=l17 sig_type=std_logic lab=t_addr[3:0]}
C {lab_pin.sym} 330 480 0 0 {name=l18 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 370 510 0 1 {name=l19 sig_type=std_logic lab=a_mux[3:0]}
C {lab_pin.sym} 370 480 0 1 {name=l20 sig_type=std_logic lab=vss}
T {test path} 520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 610 0 0 {name=M6[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 580 0 1 {name=l21 sig_type=std_logic lab=a_mux[3:0]}
C {lab_pin.sym} 330 610 0 0 {name=l22 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 370 640 0 1 {name=l23 sig_type=std_logic lab=t_addr[3:0]}
C {lab_pin.sym} 370 610 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {p half of the test gate} 520 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 740 0 0 {name=M7[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 710 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 740 0 0 {name=l26 sig_type=std_logic lab=a_mux[3:0]}
C {lab_pin.sym} 370 770 0 1 {name=l27 sig_type=std_logic lab=a_n[3:0]}
C {lab_pin.sym} 370 740 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {restores the mux level} 520 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 870 0 0 {name=M8[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 840 0 1 {name=l29 sig_type=std_logic lab=a_n[3:0]}
C {lab_pin.sym} 330 870 0 0 {name=l30 sig_type=std_logic lab=a_mux[3:0]}
C {lab_pin.sym} 370 900 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 870 0 1 {name=l32 sig_type=std_logic lab=vss}
T {p twice n} 520 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1000 0 0 {name=M9[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 970 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 1000 0 0 {name=l34 sig_type=std_logic lab=a_n[3:0]}
C {lab_pin.sym} 370 1030 0 1 {name=l35 sig_type=std_logic lab=a[3:0]}
C {lab_pin.sym} 370 1000 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {true address} 520 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1130 0 0 {name=M10[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 1100 0 1 {name=l37 sig_type=std_logic lab=a[3:0]}
C {lab_pin.sym} 330 1130 0 0 {name=l38 sig_type=std_logic lab=a_n[3:0]}
C {lab_pin.sym} 370 1160 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 1130 0 1 {name=l40 sig_type=std_logic lab=vss}
T {p twice n} 520 1120 0 0 0.2 0.2 {}
T {predecode} 1070 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -40 0 0 {name=M11[3:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -40 0 0 {name=l42 sig_type=std_logic lab=a[1],a[1],a_n[1],a_n[1]}
C {lab_pin.sym} 1170 -10 0 1 {name=l43 sig_type=std_logic lab=low_n[3:0]}
C {lab_pin.sym} 1170 -40 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {low pair a[1:0]} 1320 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 90 0 0 {name=M12[3:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 60 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 90 0 0 {name=l46 sig_type=std_logic lab=a[0],a_n[0],a[0],a_n[0]}
C {lab_pin.sym} 1170 120 0 1 {name=l47 sig_type=std_logic lab=low_n[3:0]}
C {lab_pin.sym} 1170 90 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {parallel p} 1320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 220 0 0 {name=M13[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 190 0 1 {name=l49 sig_type=std_logic lab=low_n[3:0]}
C {lab_pin.sym} 1130 220 0 0 {name=l50 sig_type=std_logic lab=a[1],a[1],a_n[1],a_n[1]}
C {lab_pin.sym} 1170 250 0 1 {name=l51 sig_type=std_logic lab=low_s[3:0]}
C {lab_pin.sym} 1170 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2-stack} 1320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 350 0 0 {name=M14[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 320 0 1 {name=l53 sig_type=std_logic lab=low_s[3:0]}
C {lab_pin.sym} 1130 350 0 0 {name=l54 sig_type=std_logic lab=a[0],a_n[0],a[0],a_n[0]}
C {lab_pin.sym} 1170 380 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2-stack} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 480 0 0 {name=M15[3:0]
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 450 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 480 0 0 {name=l58 sig_type=std_logic lab=low_n[3:0]}
C {lab_pin.sym} 1170 510 0 1 {name=l59 sig_type=std_logic lab=low[3:0]}
C {lab_pin.sym} 1170 480 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {four word gates} 1320 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 610 0 0 {name=M16[3:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 580 0 1 {name=l61 sig_type=std_logic lab=low[3:0]}
C {lab_pin.sym} 1130 610 0 0 {name=l62 sig_type=std_logic lab=low_n[3:0]}
C {lab_pin.sym} 1170 640 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 610 0 1 {name=l64 sig_type=std_logic lab=vss}
T {p twice n} 1320 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 740 0 0 {name=M17[3:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 710 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 740 0 0 {name=l66 sig_type=std_logic lab=a[3],a[3],a_n[3],a_n[3]}
C {lab_pin.sym} 1170 770 0 1 {name=l67 sig_type=std_logic lab=high_n[3:0]}
C {lab_pin.sym} 1170 740 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {high pair a[3:2]} 1320 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 870 0 0 {name=M18[3:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 840 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 870 0 0 {name=l70 sig_type=std_logic lab=a[2],a_n[2],a[2],a_n[2]}
C {lab_pin.sym} 1170 900 0 1 {name=l71 sig_type=std_logic lab=high_n[3:0]}
C {lab_pin.sym} 1170 870 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {parallel p} 1320 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1000 0 0 {name=M19[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 970 0 1 {name=l73 sig_type=std_logic lab=high_n[3:0]}
C {lab_pin.sym} 1130 1000 0 0 {name=l74 sig_type=std_logic lab=a[3],a[3],a_n[3],a_n[3]}
C {lab_pin.sym} 1170 1030 0 1 {name=l75 sig_type=std_logic lab=high_s[3:0]}
C {lab_pin.sym} 1170 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {2-stack} 1320 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1130 0 0 {name=M20[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 1100 0 1 {name=l77 sig_type=std_logic lab=high_s[3:0]}
C {lab_pin.sym} 1130 1130 0 0 {name=l78 sig_type=std_logic lab=a[2],a_n[2],a[2],a_n[2]}
C {lab_pin.sym} 1170 1160 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 1130 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2-stack} 1320 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1260 0 0 {name=M21[3:0]
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 1230 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 1260 0 0 {name=l82 sig_type=std_logic lab=high_n[3:0]}
C {lab_pin.sym} 1170 1290 0 1 {name=l83 sig_type=std_logic lab=high[3:0]}
C {lab_pin.sym} 1170 1260 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {four word gates} 1320 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1390 0 0 {name=M22[3:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 1360 0 1 {name=l85 sig_type=std_logic lab=high[3:0]}
C {lab_pin.sym} 1130 1390 0 0 {name=l86 sig_type=std_logic lab=high_n[3:0]}
C {lab_pin.sym} 1170 1420 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 1390 0 1 {name=l88 sig_type=std_logic lab=vss}
T {p twice n} 1320 1380 0 0 0.2 0.2 {}
T {word select} 1870 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -40 0 0 {name=M23[15:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 -70 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -40 0 0 {name=l90 sig_type=std_logic lab=4*high[3],4*high[2],4*high[1],4*high[0]}
C {lab_pin.sym} 1970 -10 0 1 {name=l91 sig_type=std_logic lab=sel_n[15:0]}
C {lab_pin.sym} 1970 -40 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {static, settles during precharge} 2120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 90 0 0 {name=M24[15:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 60 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 90 0 0 {name=l94 sig_type=std_logic lab=low[3:0],low[3:0],low[3:0],low[3:0]}
C {lab_pin.sym} 1970 120 0 1 {name=l95 sig_type=std_logic lab=sel_n[15:0]}
C {lab_pin.sym} 1970 90 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {parallel p} 2120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 220 0 0 {name=M25[15:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 190 0 1 {name=l97 sig_type=std_logic lab=sel_n[15:0]}
C {lab_pin.sym} 1930 220 0 0 {name=l98 sig_type=std_logic lab=4*high[3],4*high[2],4*high[1],4*high[0]}
C {lab_pin.sym} 1970 250 0 1 {name=l99 sig_type=std_logic lab=sel_s[15:0]}
C {lab_pin.sym} 1970 220 0 1 {name=l100 sig_type=std_logic lab=vss}
T {2-stack, one word gate} 2120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 350 0 0 {name=M26[15:0]
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 320 0 1 {name=l101 sig_type=std_logic lab=sel_s[15:0]}
C {lab_pin.sym} 1930 350 0 0 {name=l102 sig_type=std_logic lab=low[3:0],low[3:0],low[3:0],low[3:0]}
C {lab_pin.sym} 1970 380 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 350 0 1 {name=l104 sig_type=std_logic lab=vss}
T {2-stack} 2120 340 0 0 0.2 0.2 {}
T {write enable} 2670 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -40 0 0 {name=M27
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 -70 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 -40 0 0 {name=l106 sig_type=std_logic lab=we_sel}
C {lab_pin.sym} 2770 -10 0 1 {name=l107 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2770 -40 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {only restores en_n between writes} 2920 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 90 0 0 {name=M28
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 60 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 90 0 0 {name=l110 sig_type=std_logic lab=evl}
C {lab_pin.sym} 2770 120 0 1 {name=l111 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2770 90 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {ends every word line two stages after evl falls} 2920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 220 0 0 {name=M29
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 190 0 1 {name=l113 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2730 220 0 0 {name=l114 sig_type=std_logic lab=evl}
C {lab_pin.sym} 2770 250 0 1 {name=l115 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 2770 220 0 1 {name=l116 sig_type=std_logic lab=vss}
T {16 word gates on en_n} 2920 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 350 0 0 {name=M30
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 320 0 1 {name=l117 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 2730 350 0 0 {name=l118 sig_type=std_logic lab=we_sel}
C {lab_pin.sym} 2770 380 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 350 0 1 {name=l120 sig_type=std_logic lab=vss}
T {2-stack} 2920 340 0 0 0.2 0.2 {}
T {word line drivers} 3470 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -40 0 0 {name=M31[15:0]
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 -70 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3530 -40 0 0 {name=l122 sig_type=std_logic lab=sel_n[15:0]}
C {lab_pin.sym} 3570 -10 0 1 {name=l123 sig_type=std_logic lab=wl_s[15:0]}
C {lab_pin.sym} 3570 -40 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {nor2, 32 access gates and 80 um of wire} 3720 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 90 0 0 {name=M32[15:0]
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 60 0 1 {name=l125 sig_type=std_logic lab=wl_s[15:0]}
C {lab_pin.sym} 3530 90 0 0 {name=l126 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3570 120 0 1 {name=l127 sig_type=std_logic lab=wl[15:0]}
C {lab_pin.sym} 3570 90 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {en_n switches last, so it is on the output} 3720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 220 0 0 {name=M33[15:0]
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 190 0 1 {name=l129 sig_type=std_logic lab=wl[15:0]}
C {lab_pin.sym} 3530 220 0 0 {name=l130 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3570 250 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3570 220 0 1 {name=l132 sig_type=std_logic lab=vss}
T {pulls every word line low at the end of evl} 3720 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 350 0 0 {name=M34[15:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 320 0 1 {name=l133 sig_type=std_logic lab=wl[15:0]}
C {lab_pin.sym} 3530 350 0 0 {name=l134 sig_type=std_logic lab=sel_n[15:0]}
C {lab_pin.sym} 3570 380 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3570 350 0 1 {name=l136 sig_type=std_logic lab=vss}
T {switches only while en_n is high} 3720 340 0 0 0.2 0.2 {}
