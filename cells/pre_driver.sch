v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=pre}
C {ipin.sym} 0 60 0 0 {name=p2 lab=we}
C {ipin.sym} 0 120 0 0 {name=p3 lab=t_we}
C {ipin.sym} 0 180 0 0 {name=p4 lab=test_sel}
C {opin.sym} 0 300 0 0 {name=p6 lab=evl}
C {opin.sym} 0 360 0 0 {name=p7 lab=pch_n}
C {opin.sym} 0 420 0 0 {name=p8 lab=we_sel}
C {iopin.sym} 0 480 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 540 0 0 {name=p10 lab=vss}
T {input buffer} 270 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -40 0 0 {name=M1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -40 0 0 {name=l2 sig_type=std_logic lab=pre}
C {lab_pin.sym} 370 -10 0 1 {name=l3 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 370 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first stage of the evl path} 520 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 90 0 0 {name=M2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 60 0 1 {name=l5 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 330 90 0 0 {name=l6 sig_type=std_logic lab=pre}
C {lab_pin.sym} 370 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {weak n, the falling pre edge is the fast one} 520 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 220 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 190 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 220 0 0 {name=l10 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 370 250 0 1 {name=l11 sig_type=std_logic lab=pre_l}
C {lab_pin.sym} 370 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {interlock branch} 520 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 350 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 320 0 1 {name=l13 sig_type=std_logic lab=pre_l}
C {lab_pin.sym} 330 350 0 0 {name=l14 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 370 380 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 350 0 1 {name=l16 sig_type=std_logic lab=vss}
T {p twice n} 520 340 0 0 0.2 0.2 {}
T {interlock} 1070 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -40 0 0 {name=M5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -40 0 0 {name=l18 sig_type=std_logic lab=pre_l}
C {lab_pin.sym} 1170 -10 0 1 {name=l19 sig_type=std_logic lab=interlock}
C {lab_pin.sym} 1170 -40 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the M9 and M12 gates alone; drawn size kept, as narrower fingers would narrow the M1 and M10 source contacts in the strip} 1320 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 90 0 0 {name=M6
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 60 0 1 {name=l21 sig_type=std_logic lab=interlock}
C {lab_pin.sym} 1130 90 0 0 {name=l22 sig_type=std_logic lab=pre_l}
C {lab_pin.sym} 1170 120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 90 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drawn size kept for the M2 and M11 source contacts; falls two stages after pre_n} 1320 80 0 0 0.2 0.2 {}
T {evl} 1870 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -40 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 -70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -40 0 0 {name=l26 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1970 -10 0 1 {name=l27 sig_type=std_logic lab=evl_up}
C {lab_pin.sym} 1970 -40 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {off before evl_down rises} 2120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 90 0 0 {name=M8
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 60 0 1 {name=l29 sig_type=std_logic lab=evl_up}
C {lab_pin.sym} 1930 90 0 0 {name=l30 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1970 120 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 90 0 1 {name=l32 sig_type=std_logic lab=vss}
T {strong n for the critical edge} 2120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 220 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 190 0 1 {name=l33 sig_type=std_logic lab=evl_s}
C {lab_pin.sym} 1930 220 0 0 {name=l34 sig_type=std_logic lab=interlock}
C {lab_pin.sym} 1970 250 0 1 {name=l35 sig_type=std_logic lab=evl_down}
C {lab_pin.sym} 1970 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {nor2, evl falls only after interlock fell} 2120 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 350 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 320 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 350 0 0 {name=l38 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1970 380 0 1 {name=l39 sig_type=std_logic lab=evl_s}
C {lab_pin.sym} 1970 350 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2-stack, slow edge on purpose} 2120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 480 0 0 {name=M11
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 450 0 1 {name=l41 sig_type=std_logic lab=evl_down}
C {lab_pin.sym} 1930 480 0 0 {name=l42 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1970 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {lets go of evl before evl_up falls} 2120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 610 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 580 0 1 {name=l45 sig_type=std_logic lab=evl_down}
C {lab_pin.sym} 1930 610 0 0 {name=l46 sig_type=std_logic lab=interlock}
C {lab_pin.sym} 1970 640 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 610 0 1 {name=l48 sig_type=std_logic lab=vss}
T {min, evl_down is low anyway} 2120 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 740 0 0 {name=M13
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 710 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 740 0 0 {name=l50 sig_type=std_logic lab=evl_up}
C {lab_pin.sym} 1970 770 0 1 {name=l51 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1970 740 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {200 fF, the one strong stage} 2120 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 870 0 0 {name=M14
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 840 0 1 {name=l53 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1930 870 0 0 {name=l54 sig_type=std_logic lab=evl_down}
C {lab_pin.sym} 1970 900 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 870 0 1 {name=l56 sig_type=std_logic lab=vss}
T {separate gate keeps its load off the rising edge, 4 um as the fall of evl only opens the precharge} 2120 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1000 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 970 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 1000 0 0 {name=l58 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1970 1030 0 1 {name=l59 sig_type=std_logic lab=evl_n}
C {lab_pin.sym} 1970 1000 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {low trip point, so pch_n waits until evl is low} 2120 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1130 0 0 {name=M16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 1100 0 1 {name=l61 sig_type=std_logic lab=evl_n}
C {lab_pin.sym} 1930 1130 0 0 {name=l62 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1970 1160 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 1130 0 1 {name=l64 sig_type=std_logic lab=vss}
T {strong n} 2120 1120 0 0 0.2 0.2 {}
T {pch_n} 2670 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -40 0 0 {name=M17
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 -70 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 -40 0 0 {name=l66 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2770 -10 0 1 {name=l67 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 2770 -40 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {on the pin, so pch_n rises two stages ahead of evl} 2920 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 90 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2770 60 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 90 0 0 {name=l70 sig_type=std_logic lab=evl_n}
C {lab_pin.sym} 2770 120 0 1 {name=l71 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 2770 90 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {restores pch_n only if pre is low} 2920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 220 0 0 {name=M19
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 190 0 1 {name=l73 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 2730 220 0 0 {name=l74 sig_type=std_logic lab=evl_n}
C {lab_pin.sym} 2770 250 0 1 {name=l75 sig_type=std_logic lab=pch_s}
C {lab_pin.sym} 2770 220 0 1 {name=l76 sig_type=std_logic lab=vss}
T {falls only after evl fell} 2920 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 350 0 0 {name=M20
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2770 320 0 1 {name=l77 sig_type=std_logic lab=pch_s}
C {lab_pin.sym} 2730 350 0 0 {name=l78 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2770 380 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 350 0 1 {name=l80 sig_type=std_logic lab=vss}
T {on the pin with M17} 2920 340 0 0 0.2 0.2 {}
T {we select} 3470 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -40 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 -70 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3530 -40 0 0 {name=l82 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 3570 -10 0 1 {name=l83 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 3570 -40 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {select inverter} 3720 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 90 0 0 {name=M22
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 60 0 1 {name=l85 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 3530 90 0 0 {name=l86 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 3570 120 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3570 90 0 1 {name=l88 sig_type=std_logic lab=vss}
T {min size} 3720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 220 0 0 {name=M23
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 190 0 1 {name=l89 sig_type=std_logic lab=we}
C {lab_pin.sym} 3530 220 0 0 {name=l90 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 3570 250 0 1 {name=l91 sig_type=std_logic lab=we_mux}
C {lab_pin.sym} 3570 220 0 1 {name=l92 sig_type=std_logic lab=vss}
T {pin path, on when test_sel low} 3720 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 350 0 0 {name=M24
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 320 0 1 {name=l93 sig_type=std_logic lab=we_mux}
C {lab_pin.sym} 3530 350 0 0 {name=l94 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 3570 380 0 1 {name=l95 sig_type=std_logic lab=we}
C {lab_pin.sym} 3570 350 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {p half of the pin gate} 3720 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 480 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 450 0 1 {name=l97 sig_type=std_logic lab=t_we}
C {lab_pin.sym} 3530 480 0 0 {name=l98 sig_type=std_logic lab=test_sel}
C {lab_pin.sym} 3570 510 0 1 {name=l99 sig_type=std_logic lab=we_mux}
C {lab_pin.sym} 3570 480 0 1 {name=l100 sig_type=std_logic lab=vss}
T {test path} 3720 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 610 0 0 {name=M26
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 580 0 1 {name=l101 sig_type=std_logic lab=we_mux}
C {lab_pin.sym} 3530 610 0 0 {name=l102 sig_type=std_logic lab=test_sel_n}
C {lab_pin.sym} 3570 640 0 1 {name=l103 sig_type=std_logic lab=t_we}
C {lab_pin.sym} 3570 610 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {p half of the test gate} 3720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 740 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 710 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3530 740 0 0 {name=l106 sig_type=std_logic lab=we_mux}
C {lab_pin.sym} 3570 770 0 1 {name=l107 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 3570 740 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {restores the mux level} 3720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 870 0 0 {name=M28
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 840 0 1 {name=l109 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 3530 870 0 0 {name=l110 sig_type=std_logic lab=we_mux}
C {lab_pin.sym} 3570 900 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3570 870 0 1 {name=l112 sig_type=std_logic lab=vss}
T {p twice n} 3720 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 1000 0 0 {name=M29
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3570 970 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3530 1000 0 0 {name=l114 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 3570 1030 0 1 {name=l115 sig_type=std_logic lab=we_sel}
C {lab_pin.sym} 3570 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {33 driver inputs and wire} 3720 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 1130 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3570 1100 0 1 {name=l117 sig_type=std_logic lab=we_sel}
C {lab_pin.sym} 3530 1130 0 0 {name=l118 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 3570 1160 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3570 1130 0 1 {name=l120 sig_type=std_logic lab=vss}
T {p twice n} 3720 1120 0 0 0.2 0.2 {}
