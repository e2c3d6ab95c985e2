v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=evl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=pch_n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=m1}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=f1}
C {opin.sym} -400 -240 0 0 {name=p5 lab=en2}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=nl}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vg}
C {opin.sym} -400 -120 0 0 {name=p8 lab=rep}
C {opin.sym} -400 -80 0 0 {name=p9 lab=en3}
C {opin.sym} -400 -440 0 0 {name=p12 lab=evl_b}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpre_m1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {m1 about 6 fF in 3 ns} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mpre_nl
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l6 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 250 0 1 {name=l7 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {nl about 35 fF in 3 ns} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mpre_vg
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {vg about 30 fF in 3 ns} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mpre_rep
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l14 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} 20 690 0 1 {name=l15 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 660 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as nl} 90 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mfoot1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l17 sig_type=std_logic lab=f1}
C {lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=evl}
C {lab_pin.sym} 440 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2x the chain width} 510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=Mfoot2
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 1 {name=l21 sig_type=std_logic lab=vg}
C {lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=en2}
C {lab_pin.sym} 440 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sinks nl and vg: nl at mid supply about 310 ps after en2 at ss} 510 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mp_en2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 30 0 1 {name=l27 sig_type=std_logic lab=en2}
C {lab_pin.sym} 860 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {low trip against charge sharing} 930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=Mn_en2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 1 {name=l29 sig_type=std_logic lab=en2}
C {lab_pin.sym} 820 220 0 0 {name=l30 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {low trip against charge sharing} 930 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=Mkeep
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l34 sig_type=std_logic lab=en2}
C {lab_pin.sym} 860 470 0 1 {name=l35 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {weak: holds leakage only} 930 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mrep1
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l37 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l39 sig_type=std_logic lab=rep_mid1}
C {lab_pin.sym} 1280 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica: rep at half supply 1.6 to 1.7x later than nl after vg falls (extracted row, every corner)} 1350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=Mrep2
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 1 {name=l41 sig_type=std_logic lab=rep_mid1}
C {lab_pin.sym} 1240 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 250 0 1 {name=l43 sig_type=std_logic lab=rep_mid2}
C {lab_pin.sym} 1280 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {replica: rep at half supply 1.6 to 1.7x later than nl after vg falls (extracted row, every corner)} 1350 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=Mdummy_on
l=0.13u
w=10u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 410 0 1 {name=l45 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 470 0 1 {name=l47 sig_type=std_logic lab=dummy_on}
C {lab_pin.sym} 1280 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {load of the 10 stacks whose data device is on, as one device} 1350 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=Mdummy_on_low
l=0.13u
w=10u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 630 0 1 {name=l49 sig_type=std_logic lab=dummy_on}
C {lab_pin.sym} 1240 660 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 690 0 1 {name=l51 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {load of the 10 stacks whose data device is on, as one device} 1350 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=Mdummy_off
l=0.13u
w=10u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 850 0 1 {name=l53 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 880 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 910 0 1 {name=l55 sig_type=std_logic lab=dummy_off}
C {lab_pin.sym} 1280 880 0 1 {name=l56 sig_type=std_logic lab=vss}
T {load of the 10 stacks whose data device is off, as one device} 1350 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=Mdummy_off_low
l=0.13u
w=10u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1070 0 1 {name=l57 sig_type=std_logic lab=dummy_off}
C {lab_pin.sym} 1240 1100 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1130 0 1 {name=l59 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 1100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {load of the 10 stacks whose data device is off, as one device} 1350 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mp_evl
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l94 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1700 30 0 1 {name=l95 sig_type=std_logic lab=evl_b}
C {lab_pin.sym} 1700 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {closes the row's flag latch: quick rise into 0.9 um of latch gate, high trip} 1750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=Mn_evl
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 190 0 1 {name=l97 sig_type=std_logic lab=evl_b}
C {lab_pin.sym} 1660 220 0 0 {name=l98 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1700 250 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l100 sig_type=std_logic lab=vss}
T {opens the latch, long before rep falls} 1750 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=Mp_nor2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 190 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 220 0 0 {name=l106 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2120 250 0 1 {name=l107 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2120 220 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {en3 pull-up on rep alone: 2 um, as strong as the two 4 um devices in series that gated it with evl_b, so en3 keeps its time for the race} 2170 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=Mn_nor1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 410 0 1 {name=l109 sig_type=std_logic lab=en3}
C {lab_pin.sym} 2080 440 0 0 {name=l110 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2120 470 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l112 sig_type=std_logic lab=vss}
T {wide: the low trip holds en3 until rep is under the nl threshold} 2170 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1320 0 0 {name=Mrep3
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1290 0 1 {name=l200 sig_type=std_logic lab=rep_mid2}
C {lab_pin.sym} 1240 1320 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1350 0 1 {name=l202 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 1320 0 1 {name=l203 sig_type=std_logic lab=vss}
T {replica: rep at half supply 1.6 to 1.7x later than nl after vg falls (extracted row, every corner)} 1350 1310 0 0 0.2 0.2 {}
