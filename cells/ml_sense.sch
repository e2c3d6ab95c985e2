v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p13 lab=evl_b}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=pch_n}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=ml}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=t0}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=t1}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=f3}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=nl}
C {ipin.sym} -400 -120 0 0 {name=p9 lab=en3}
C {opin.sym} -400 -80 0 0 {name=p10 lab=match}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpre_ml
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ml}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ml in 3 ns} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mpre_s3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {small: internal node, no charge sharing onto ml} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mpre_t0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {small: internal node, no charge sharing onto ml} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mpre_t1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 690 0 1 {name=l15 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {small: internal node, no charge sharing onto ml} 90 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mn_nl
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l17 sig_type=std_logic lab=ml}
C {lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=nl}
C {lab_pin.sym} 440 30 0 1 {name=l19 sig_type=std_logic lab=s3}
C {lab_pin.sym} 440 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {top of the stack, against charge sharing onto ml} 510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=Mn_en3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 1 {name=l21 sig_type=std_logic lab=s3}
C {lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=en3}
C {lab_pin.sym} 440 250 0 1 {name=l23 sig_type=std_logic lab=t0}
C {lab_pin.sym} 440 220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {late input above the bit stacks: fast once en3 rises} 510 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mp_sense
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l26 sig_type=std_logic lab=ml}
C {lab_pin.sym} 860 30 0 1 {name=l27 sig_type=std_logic lab=sense}
C {lab_pin.sym} 860 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {skewed high: early trip} 930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=Mn_sense
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 1 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 220 0 0 {name=l30 sig_type=std_logic lab=ml}
C {lab_pin.sym} 860 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {skewed high at twice the minimum area: mismatch of the trip halved} 930 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=Mkeep
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l34 sig_type=std_logic lab=sense}
C {lab_pin.sym} 860 470 0 1 {name=l35 sig_type=std_logic lab=ml}
C {lab_pin.sym} 860 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds ml against one leaking stack} 930 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=Mp_set1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 410 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 470 0 1 {name=l47 sig_type=std_logic lab=set_p}
C {lab_pin.sym} 1280 440 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {flag_n rise off the delay path: small, to load sense and evl_b little} 1350 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=Mp_set2
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 630 0 1 {name=l49 sig_type=std_logic lab=set_p}
C {lab_pin.sym} 1240 660 0 0 {name=l50 sig_type=std_logic lab=evl_b}
C {lab_pin.sym} 1280 690 0 1 {name=l51 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 1280 660 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {clock of the latch on evl_b, small, to load evl_b little} 1350 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=Mn_set1
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1070 0 1 {name=l57 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 1240 1100 0 0 {name=l58 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 1130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {no clock on the pull-down: sense rises only while en3, and so evl, is high; 2.4 um for a fast flag_n fall} 1350 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mp_flag
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l62 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 1700 30 0 1 {name=l63 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1700 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {feedback only} 1770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=Mn_flag
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 190 0 1 {name=l65 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1660 220 0 0 {name=l66 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 1700 250 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l68 sig_type=std_logic lab=vss}
T {feedback only} 1770 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mp_hold1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l70 sig_type=std_logic lab=flag}
C {lab_pin.sym} 2120 30 0 1 {name=l71 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 2120 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {keeper, no clock: Mn_set1 overrides it 8 to 1 in width} 2190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=Mn_hold2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 410 0 1 {name=l77 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 2080 440 0 0 {name=l78 sig_type=std_logic lab=evl_b}
C {lab_pin.sym} 2120 470 0 1 {name=l79 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 2120 440 0 1 {name=l80 sig_type=std_logic lab=vss}
T {feedback, off while open} 2190 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=Mn_hold1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 630 0 1 {name=l81 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 2080 660 0 0 {name=l82 sig_type=std_logic lab=flag}
C {lab_pin.sym} 2120 690 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {feedback, off while open} 2190 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=Mp_out
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l86 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 2540 30 0 1 {name=l87 sig_type=std_logic lab=match}
C {lab_pin.sym} 2540 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {15 fF and the pin wire in 60 ps} 2610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 220 0 0 {name=Mn_out
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 190 0 1 {name=l89 sig_type=std_logic lab=match}
C {lab_pin.sym} 2500 220 0 0 {name=l90 sig_type=std_logic lab=flag_n}
C {lab_pin.sym} 2540 250 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l92 sig_type=std_logic lab=vss}
T {15 fF in 60 ps} 2610 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=Mfoot3
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 410 0 1 {name=l93 sig_type=std_logic lab=f3}
C {lab_pin.sym} 400 440 0 0 {name=l94 sig_type=std_logic lab=seg1_ok}
C {lab_pin.sym} 440 470 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l96 sig_type=std_logic lab=vss}
T {bottom of the ml path, held off by seg1_ok in words that failed segment 1} 510 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=Mp_seg1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 630 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 660 0 0 {name=l98 sig_type=std_logic lab=vg}
C {lab_pin.sym} 440 690 0 1 {name=l99 sig_type=std_logic lab=seg1_ok}
C {lab_pin.sym} 440 660 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {quick seg1_ok rise into the footer's 3 um of gate, so t0 and t1 are low well before en3} 510 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=Mn_seg1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 850 0 1 {name=l101 sig_type=std_logic lab=seg1_ok}
C {lab_pin.sym} 400 880 0 0 {name=l102 sig_type=std_logic lab=vg}
C {lab_pin.sym} 440 910 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l104 sig_type=std_logic lab=vss}
T {small, to load vg little and trip high, early in vg's fall} 510 870 0 0 0.2 0.2 {}
