v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=IREF}
C {ipin.sym} 0 60 0 0 {name=p4 lab=REN}
C {ipin.sym} 0 80 0 0 {name=p5 lab=CODE5}
C {ipin.sym} 0 100 0 0 {name=p6 lab=CODE4}
C {ipin.sym} 0 120 0 0 {name=p7 lab=CODE3}
C {ipin.sym} 0 140 0 0 {name=p8 lab=CODE2}
C {ipin.sym} 0 160 0 0 {name=p9 lab=CODE1}
C {ipin.sym} 0 180 0 0 {name=p10 lab=CODE0}
C {opin.sym} 0 200 0 0 {name=p11 lab=VREP}
C {opin.sym} 0 220 0 0 {name=p12 lab=VREF}
T {Header} 200 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MH0 l=36u w=1.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 130 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=HON}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {always on, 6 header units} 160 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MH1 l=36u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 130 0 0 {name=l6 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 380 100 0 0 {name=l7 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {bit 0, 1 units of 0.3/36 as fingers} 360 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MH2 l=36u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 130 0 0 {name=l10 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 100 0 0 {name=l11 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 620 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {bit 1, 2 units of 0.3/36 as fingers} 560 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MH3 l=36u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 130 0 0 {name=l14 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 780 100 0 0 {name=l15 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 820 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {bit 2, 4 units of 0.3/36 as fingers} 760 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MH4 l=36u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 130 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 100 0 0 {name=l19 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 1020 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {bit 3, 8 units of 0.3/36 as fingers} 960 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MH5 l=36u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 130 0 0 {name=l22 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 100 0 0 {name=l23 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1220 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {bit 4, 16 units of 0.3/36 as fingers} 1160 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MH6 l=36u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=3.264p ad=3.264p ps=19.88u pd=19.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 70 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 130 0 0 {name=l26 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1380 100 0 0 {name=l27 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1420 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {bit 5, 32 units of 0.3/36 as fingers} 1360 145 0 0 0.15 0.15 {}
T {Header gate drivers} 200 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MDP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 290 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 350 0 0 {name=l30 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 380 320 0 0 {name=l31 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {static NAND} 360 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 320 0 0 {name=MDE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 510 290 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 510 350 0 0 {name=l34 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 470 320 0 0 {name=l35 sig_type=std_logic lab=REN}
C {lab_pin.sym} 510 320 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {enable} 450 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 390 0 0 {name=l37 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 420 450 0 0 {name=l38 sig_type=std_logic lab=HS0}
C {lab_pin.sym} 380 420 0 0 {name=l39 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 420 420 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NAND with the enable, minimum size} 360 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MDF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 490 0 0 {name=l41 sig_type=std_logic lab=HS0}
C {lab_pin.sym} 420 550 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l43 sig_type=std_logic lab=REN}
C {lab_pin.sym} 420 520 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {minimum size} 360 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 290 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 350 0 0 {name=l46 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 580 320 0 0 {name=l47 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 620 320 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {static NAND} 560 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 690 320 0 0 {name=MDE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 710 290 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 350 0 0 {name=l50 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 670 320 0 0 {name=l51 sig_type=std_logic lab=REN}
C {lab_pin.sym} 710 320 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {enable} 650 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 390 0 0 {name=l53 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 620 450 0 0 {name=l54 sig_type=std_logic lab=HS1}
C {lab_pin.sym} 580 420 0 0 {name=l55 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 620 420 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NAND with the enable, minimum size} 560 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MDF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 490 0 0 {name=l57 sig_type=std_logic lab=HS1}
C {lab_pin.sym} 620 550 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l59 sig_type=std_logic lab=REN}
C {lab_pin.sym} 620 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {minimum size} 560 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MDP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 290 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 350 0 0 {name=l62 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 780 320 0 0 {name=l63 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 820 320 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {static NAND} 760 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 320 0 0 {name=MDE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 910 290 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 910 350 0 0 {name=l66 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 870 320 0 0 {name=l67 sig_type=std_logic lab=REN}
C {lab_pin.sym} 910 320 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {enable} 850 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 390 0 0 {name=l69 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 820 450 0 0 {name=l70 sig_type=std_logic lab=HS2}
C {lab_pin.sym} 780 420 0 0 {name=l71 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 820 420 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {NAND with the enable, minimum size} 760 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MDF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 490 0 0 {name=l73 sig_type=std_logic lab=HS2}
C {lab_pin.sym} 820 550 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 520 0 0 {name=l75 sig_type=std_logic lab=REN}
C {lab_pin.sym} 820 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {minimum size} 760 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MDP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 290 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 350 0 0 {name=l78 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 980 320 0 0 {name=l79 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1020 320 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {static NAND} 960 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 320 0 0 {name=MDE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1110 290 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1110 350 0 0 {name=l82 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 1070 320 0 0 {name=l83 sig_type=std_logic lab=REN}
C {lab_pin.sym} 1110 320 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {enable} 1050 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 390 0 0 {name=l85 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 1020 450 0 0 {name=l86 sig_type=std_logic lab=HS3}
C {lab_pin.sym} 980 420 0 0 {name=l87 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1020 420 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NAND with the enable, minimum size} 960 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MDF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 490 0 0 {name=l89 sig_type=std_logic lab=HS3}
C {lab_pin.sym} 1020 550 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 520 0 0 {name=l91 sig_type=std_logic lab=REN}
C {lab_pin.sym} 1020 520 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {minimum size} 960 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MDP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 290 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 350 0 0 {name=l94 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1180 320 0 0 {name=l95 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1220 320 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {static NAND} 1160 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 320 0 0 {name=MDE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1310 290 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 350 0 0 {name=l98 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1270 320 0 0 {name=l99 sig_type=std_logic lab=REN}
C {lab_pin.sym} 1310 320 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {enable} 1250 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MDN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 390 0 0 {name=l101 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1220 450 0 0 {name=l102 sig_type=std_logic lab=HS4}
C {lab_pin.sym} 1180 420 0 0 {name=l103 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1220 420 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {NAND with the enable, minimum size} 1160 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MDF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 490 0 0 {name=l105 sig_type=std_logic lab=HS4}
C {lab_pin.sym} 1220 550 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 520 0 0 {name=l107 sig_type=std_logic lab=REN}
C {lab_pin.sym} 1220 520 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {minimum size} 1160 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MDP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 350 0 0 {name=l110 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1380 320 0 0 {name=l111 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 1420 320 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {static NAND} 1360 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 320 0 0 {name=MDE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1510 290 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1510 350 0 0 {name=l114 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1470 320 0 0 {name=l115 sig_type=std_logic lab=REN}
C {lab_pin.sym} 1510 320 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {enable} 1450 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MDN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 390 0 0 {name=l117 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1420 450 0 0 {name=l118 sig_type=std_logic lab=HS5}
C {lab_pin.sym} 1380 420 0 0 {name=l119 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 1420 420 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {NAND with the enable, minimum size} 1360 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MDF5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 490 0 0 {name=l121 sig_type=std_logic lab=HS5}
C {lab_pin.sym} 1420 550 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 520 0 0 {name=l123 sig_type=std_logic lab=REN}
C {lab_pin.sym} 1420 520 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {minimum size} 1360 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MONP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 290 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 350 0 0 {name=l126 sig_type=std_logic lab=HON}
C {lab_pin.sym} 180 320 0 0 {name=l127 sig_type=std_logic lab=REN}
C {lab_pin.sym} 220 320 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {static driver} 160 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MONN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 390 0 0 {name=l129 sig_type=std_logic lab=HON}
C {lab_pin.sym} 220 450 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 420 0 0 {name=l131 sig_type=std_logic lab=REN}
C {lab_pin.sym} 220 420 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {enable low turns the always-on device off too} 160 465 0 0 0.15 0.15 {}
T {Replica inverter and reference} 200 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=MP l=0.35u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=9.52p ad=9.52p ps=56.68u pd=56.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 650 0 0 {name=l133 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 710 0 0 {name=l134 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 180 680 0 0 {name=l135 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 220 680 0 0 {name=l136 sig_type=std_logic lab=VDDL}
T {inverter PMOS unit, own well on VDDL} 160 725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 830 0 0 {name=MN l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 800 0 0 {name=l137 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 220 860 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 830 0 0 {name=l139 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 220 830 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {inverter NMOS unit, 4.5 um2 for matching} 160 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 830 0 0 {name=MREF l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 800 0 0 {name=l141 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 470 860 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 830 0 0 {name=l143 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 470 830 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {same unit as MN, sinks IREF at all times} 410 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 680 0 0 {name=MPRE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 650 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 710 0 0 {name=l146 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 680 680 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 680 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {off copy of the integrator precharge, for equal leakage} 660 725 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 450 680 0 0 {name=RREF w=0.5e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 650 0 0 {name=l149 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 450 710 0 0 {name=l150 sig_type=std_logic lab=VREF}
T {pin strap, keeps IREF and VREF as two nets} 410 725 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 830 0 0 {name=CREP model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 800 0 0 {name=l151 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 700 860 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {0.5 pF, equal to CREF so the kick is common-mode} 660 875 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 830 0 0 {name=CREF model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 800 0 0 {name=l153 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 900 860 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {0.5 pF} 860 875 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 830 0 0 {name=CWVDDL model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 800 0 0 {name=l155 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1100 860 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {wire load on VDDL, 10 fF} 1060 875 0 0 0.15 0.15 {}
