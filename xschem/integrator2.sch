v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=IN}
C {ipin.sym} 0 60 0 0 {name=p4 lab=REFP}
C {ipin.sym} 0 80 0 0 {name=p5 lab=REFN}
C {ipin.sym} 0 100 0 0 {name=p6 lab=START}
C {ipin.sym} 0 120 0 0 {name=p7 lab=CODE5}
C {ipin.sym} 0 140 0 0 {name=p8 lab=CODE4}
C {ipin.sym} 0 160 0 0 {name=p9 lab=CODE3}
C {ipin.sym} 0 180 0 0 {name=p10 lab=CODE2}
C {ipin.sym} 0 200 0 0 {name=p11 lab=CODE1}
C {ipin.sym} 0 220 0 0 {name=p12 lab=CODE0}
C {ipin.sym} 0 240 0 0 {name=p13 lab=P1}
C {ipin.sym} 0 260 0 0 {name=p14 lab=P1B}
C {ipin.sym} 0 280 0 0 {name=p15 lab=P1E}
C {ipin.sym} 0 300 0 0 {name=p16 lab=P1EB}
C {ipin.sym} 0 320 0 0 {name=p17 lab=P2}
C {ipin.sym} 0 340 0 0 {name=p18 lab=P2B}
C {ipin.sym} 0 360 0 0 {name=p19 lab=P2E}
C {ipin.sym} 0 380 0 0 {name=p20 lab=P2EB}
C {ipin.sym} 0 400 0 0 {name=p21 lab=CP}
C {ipin.sym} 0 420 0 0 {name=p22 lab=CPB}
C {ipin.sym} 0 440 0 0 {name=p23 lab=D}
C {ipin.sym} 0 460 0 0 {name=p24 lab=DB}
C {opin.sym} 0 480 0 0 {name=p25 lab=OUT}
C {opin.sym} 0 500 0 0 {name=p26 lab=G}
T {Header} 300 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MH0 l=36u w=1.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 280 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {always on, 6 header units} 260 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MH1 l=36u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 70 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 130 0 0 {name=l6 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 100 0 0 {name=l7 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 520 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {bit 0, 1 units of 0.3/36 as fingers} 460 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MH2 l=36u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 130 0 0 {name=l10 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 680 100 0 0 {name=l11 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 720 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {bit 1, 2 units of 0.3/36 as fingers} 660 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MH3 l=36u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 130 0 0 {name=l14 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 880 100 0 0 {name=l15 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 920 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {bit 2, 4 units of 0.3/36 as fingers} 860 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MH4 l=36u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 130 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1080 100 0 0 {name=l19 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 1120 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {bit 3, 8 units of 0.3/36 as fingers} 1060 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MH5 l=36u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 130 0 0 {name=l22 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1280 100 0 0 {name=l23 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1320 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {bit 4, 16 units of 0.3/36 as fingers} 1260 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MH6 l=36u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=3.264p ad=3.264p ps=19.88u pd=19.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 70 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 130 0 0 {name=l26 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1480 100 0 0 {name=l27 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1520 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {bit 5, 32 units of 0.3/36 as fingers} 1460 145 0 0 0.15 0.15 {}
T {Header gate drivers} 300 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=MDP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 290 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 350 0 0 {name=l30 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 480 320 0 0 {name=l31 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 520 320 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {static driver} 460 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 390 0 0 {name=l33 sig_type=std_logic lab=HB0}
C {lab_pin.sym} 520 450 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 420 0 0 {name=l35 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 520 420 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {static driver, minimum size} 460 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 290 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 350 0 0 {name=l38 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 680 320 0 0 {name=l39 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 720 320 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {static driver} 660 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 390 0 0 {name=l41 sig_type=std_logic lab=HB1}
C {lab_pin.sym} 720 450 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 420 0 0 {name=l43 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 720 420 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {static driver, minimum size} 660 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MDP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 290 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 350 0 0 {name=l46 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 880 320 0 0 {name=l47 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 920 320 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {static driver} 860 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 390 0 0 {name=l49 sig_type=std_logic lab=HB2}
C {lab_pin.sym} 920 450 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 420 0 0 {name=l51 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 920 420 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {static driver, minimum size} 860 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=MDP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 290 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 350 0 0 {name=l54 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 1080 320 0 0 {name=l55 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1120 320 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {static driver} 1060 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 390 0 0 {name=l57 sig_type=std_logic lab=HB3}
C {lab_pin.sym} 1120 450 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 420 0 0 {name=l59 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1120 420 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {static driver, minimum size} 1060 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=MDP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 290 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 350 0 0 {name=l62 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1280 320 0 0 {name=l63 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1320 320 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {static driver} 1260 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MDN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 390 0 0 {name=l65 sig_type=std_logic lab=HB4}
C {lab_pin.sym} 1320 450 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 420 0 0 {name=l67 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1320 420 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {static driver, minimum size} 1260 465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MDP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 290 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 350 0 0 {name=l70 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1480 320 0 0 {name=l71 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 1520 320 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {static driver} 1460 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MDN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 390 0 0 {name=l73 sig_type=std_logic lab=HB5}
C {lab_pin.sym} 1520 450 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 420 0 0 {name=l75 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 1520 420 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {static driver, minimum size} 1460 465 0 0 0.15 0.15 {}
T {Inverter and precharge} 300 620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MP l=0.35u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=9.52p ad=9.52p ps=56.68u pd=56.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 670 0 0 {name=l77 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 320 730 0 0 {name=l78 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 700 0 0 {name=l79 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 700 0 0 {name=l80 sig_type=std_logic lab=VDDL}
T {weak inversion for gm, L sets gain} 260 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MN l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 820 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 880 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 850 0 0 {name=l83 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 850 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {long L for gain, keeps trip point up at ff} 260 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 700 0 0 {name=MPRE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 670 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 730 0 0 {name=l86 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 530 700 0 0 {name=l87 sig_type=std_logic lab=START}
C {lab_pin.sym} 570 700 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {precharge while START is low, L=0.5u for leakage} 510 745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 750 0 0 {name=CDEC0 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 720 0 0 {name=l89 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 750 780 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {5.0 pF of 5, under the MIM.g area} 710 795 0 0 0.15 0.15 {}
T {Estimated wire loads (fF)} 300 960 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 1060 0 0 {name=CWX model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1030 0 0 {name=l91 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 1090 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {X 10 fF} 260 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 1060 0 0 {name=CWZ model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 1030 0 0 {name=l93 sig_type=std_logic lab=Z}
C {lab_pin.sym} 450 1090 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {Z 10 fF} 410 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1060 0 0 {name=CWG model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1030 0 0 {name=l95 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 1090 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {G 5 fF} 560 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 1060 0 0 {name=CWOUT model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1030 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 750 1090 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {OUT 20 fF} 710 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1060 0 0 {name=CWVDDL model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l99 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 900 1090 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {VDDL 20 fF} 860 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1060 0 0 {name=CWCB model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1030 0 0 {name=l101 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1050 1090 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {CB 5 fF} 1010 1105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1060 0 0 {name=CWCDT model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1030 0 0 {name=l103 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 1200 1090 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {CDT 5 fF} 1160 1105 0 0 0.15 0.15 {}
T {C1, C2 and C_AZ, 100 fF units} 300 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 1350 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1320 0 0 {name=l105 sig_type=std_logic lab=IN}
C {lab_pin.sym} 300 1380 0 0 {name=l106 sig_type=std_logic lab=CB}
T {C1, one unit, 100 fF for kT/C} 260 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 1350 0 0 {name=C2A model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 1320 0 0 {name=l107 sig_type=std_logic lab=Z}
C {lab_pin.sym} 450 1380 0 0 {name=l108 sig_type=std_logic lab=OUT}
T {C2 unit of 4, top plate on Z} 410 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1350 0 0 {name=C2B model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1320 0 0 {name=l109 sig_type=std_logic lab=Z}
C {lab_pin.sym} 600 1380 0 0 {name=l110 sig_type=std_logic lab=OUT}
T {C2 unit of 4} 560 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 1350 0 0 {name=C2C model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 1320 0 0 {name=l111 sig_type=std_logic lab=Z}
C {lab_pin.sym} 750 1380 0 0 {name=l112 sig_type=std_logic lab=OUT}
T {C2 unit of 4} 710 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1350 0 0 {name=C2D model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1320 0 0 {name=l113 sig_type=std_logic lab=Z}
C {lab_pin.sym} 900 1380 0 0 {name=l114 sig_type=std_logic lab=OUT}
T {C2 unit of 4} 860 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1350 0 0 {name=CAZA model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1320 0 0 {name=l115 sig_type=std_logic lab=G}
C {lab_pin.sym} 1050 1380 0 0 {name=l116 sig_type=std_logic lab=X}
T {C_AZ unit of 4, top plate on G} 1010 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1350 0 0 {name=CAZB model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1320 0 0 {name=l117 sig_type=std_logic lab=G}
C {lab_pin.sym} 1200 1380 0 0 {name=l118 sig_type=std_logic lab=X}
T {C_AZ unit of 4} 1160 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 1350 0 0 {name=CAZC model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1320 0 0 {name=l119 sig_type=std_logic lab=G}
C {lab_pin.sym} 1350 1380 0 0 {name=l120 sig_type=std_logic lab=X}
T {C_AZ unit of 4} 1310 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1350 0 0 {name=CAZD model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1320 0 0 {name=l121 sig_type=std_logic lab=G}
C {lab_pin.sym} 1500 1380 0 0 {name=l122 sig_type=std_logic lab=X}
T {C_AZ unit of 4} 1460 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1650 1350 0 0 {name=CD2 model=cap_cmim w=2.88e-6 l=2.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1320 0 0 {name=l123 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 1650 1380 0 0 {name=l124 sig_type=std_logic lab=CB}
T {C_D2 = C2/32} 1610 1395 0 0 0.15 0.15 {}
T {Switches, phases exchanged} 300 1520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1620 0 0 {name=S2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1590 0 0 {name=l125 sig_type=std_logic lab=CB}
C {lab_pin.sym} 320 1650 0 0 {name=l126 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 280 1620 0 0 {name=l127 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 320 1620 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {S2, early edge} 260 1665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 1620 0 0 {name=S2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 1590 0 0 {name=l129 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 430 1650 0 0 {name=l130 sig_type=std_logic lab=CB}
C {lab_pin.sym} 390 1620 0 0 {name=l131 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 430 1620 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 370 1695 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1620 0 0 {name=S4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 1590 0 0 {name=l133 sig_type=std_logic lab=CB}
C {lab_pin.sym} 570 1650 0 0 {name=l134 sig_type=std_logic lab=X}
C {lab_pin.sym} 530 1620 0 0 {name=l135 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 570 1620 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {S4, early edge} 510 1665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1620 0 0 {name=S4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 1590 0 0 {name=l137 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 1650 0 0 {name=l138 sig_type=std_logic lab=CB}
C {lab_pin.sym} 640 1620 0 0 {name=l139 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 680 1620 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 620 1695 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1620 0 0 {name=S5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1590 0 0 {name=l141 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 1650 0 0 {name=l142 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 780 1620 0 0 {name=l143 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 820 1620 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {S5, early edge} 760 1665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 1620 0 0 {name=S5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 930 1590 0 0 {name=l145 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 930 1650 0 0 {name=l146 sig_type=std_logic lab=X}
C {lab_pin.sym} 890 1620 0 0 {name=l147 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 930 1620 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 870 1695 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1620 0 0 {name=SAZN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 1590 0 0 {name=l149 sig_type=std_logic lab=G}
C {lab_pin.sym} 1070 1650 0 0 {name=l150 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1030 1620 0 0 {name=l151 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1070 1620 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {S_AZ} 1010 1665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1620 0 0 {name=SAZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1590 0 0 {name=l153 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 1650 0 0 {name=l154 sig_type=std_logic lab=G}
C {lab_pin.sym} 1140 1620 0 0 {name=l155 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1180 1620 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 1120 1695 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=SCPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1790 0 0 {name=l157 sig_type=std_logic lab=Z}
C {lab_pin.sym} 320 1850 0 0 {name=l158 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 1820 0 0 {name=l159 sig_type=std_logic lab=CP}
C {lab_pin.sym} 320 1820 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {S_CP} 260 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 1820 0 0 {name=SCPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 1790 0 0 {name=l161 sig_type=std_logic lab=X}
C {lab_pin.sym} 430 1850 0 0 {name=l162 sig_type=std_logic lab=Z}
C {lab_pin.sym} 390 1820 0 0 {name=l163 sig_type=std_logic lab=CPB}
C {lab_pin.sym} 430 1820 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 370 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1820 0 0 {name=DS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1790 0 0 {name=l165 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 1850 0 0 {name=l166 sig_type=std_logic lab=X}
C {lab_pin.sym} 1280 1820 0 0 {name=l167 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1320 1820 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {half-size dummy, absorbs the channel charge} 1260 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1820 0 0 {name=SDON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 1790 0 0 {name=l169 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 570 1850 0 0 {name=l170 sig_type=std_logic lab=RO}
C {lab_pin.sym} 530 1820 0 0 {name=l171 sig_type=std_logic lab=P2}
C {lab_pin.sym} 570 1820 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {C_D2 to the opposite reference in P2} 510 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1820 0 0 {name=SDOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 1790 0 0 {name=l173 sig_type=std_logic lab=RO}
C {lab_pin.sym} 680 1850 0 0 {name=l174 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 640 1820 0 0 {name=l175 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 680 1820 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 620 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=SDDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1790 0 0 {name=l177 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 820 1850 0 0 {name=l178 sig_type=std_logic lab=RD}
C {lab_pin.sym} 780 1820 0 0 {name=l179 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 1820 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {C_D2 to the reference of D in P1} 760 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 1820 0 0 {name=SDDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 930 1790 0 0 {name=l181 sig_type=std_logic lab=RD}
C {lab_pin.sym} 930 1850 0 0 {name=l182 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 890 1820 0 0 {name=l183 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 930 1820 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {same width as the NMOS, so feedthrough cancels} 870 1895 0 0 0.15 0.15 {}
T {Reference select by D} 300 1970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2070 0 0 {name=SRPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2040 0 0 {name=l185 sig_type=std_logic lab=RD}
C {lab_pin.sym} 320 2100 0 0 {name=l186 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 280 2070 0 0 {name=l187 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 2070 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {RD follows D} 260 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 2070 0 0 {name=SRPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 430 2040 0 0 {name=l189 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 430 2100 0 0 {name=l190 sig_type=std_logic lab=RD}
C {lab_pin.sym} 390 2070 0 0 {name=l191 sig_type=std_logic lab=DB}
C {lab_pin.sym} 430 2070 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {REFP passes on the PMOS} 370 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2070 0 0 {name=SRNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 2040 0 0 {name=l193 sig_type=std_logic lab=RD}
C {lab_pin.sym} 570 2100 0 0 {name=l194 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 530 2070 0 0 {name=l195 sig_type=std_logic lab=DB}
C {lab_pin.sym} 570 2070 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {RD to REFN} 510 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2070 0 0 {name=SRNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 2040 0 0 {name=l197 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 680 2100 0 0 {name=l198 sig_type=std_logic lab=RD}
C {lab_pin.sym} 640 2070 0 0 {name=l199 sig_type=std_logic lab=D}
C {lab_pin.sym} 680 2070 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {REFN passes on the NMOS} 620 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2070 0 0 {name=SOPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2040 0 0 {name=l201 sig_type=std_logic lab=RO}
C {lab_pin.sym} 820 2100 0 0 {name=l202 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 780 2070 0 0 {name=l203 sig_type=std_logic lab=DB}
C {lab_pin.sym} 820 2070 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {RO is the opposite} 760 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 2070 0 0 {name=SOPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 930 2040 0 0 {name=l205 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 930 2100 0 0 {name=l206 sig_type=std_logic lab=RO}
C {lab_pin.sym} 890 2070 0 0 {name=l207 sig_type=std_logic lab=D}
C {lab_pin.sym} 930 2070 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {REFP passes on the PMOS} 870 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2070 0 0 {name=SONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 2040 0 0 {name=l209 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1070 2100 0 0 {name=l210 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1030 2070 0 0 {name=l211 sig_type=std_logic lab=D}
C {lab_pin.sym} 1070 2070 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {RO to REFN} 1010 2115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2070 0 0 {name=SONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 2040 0 0 {name=l213 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1180 2100 0 0 {name=l214 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1140 2070 0 0 {name=l215 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1180 2070 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {REFN passes on the NMOS} 1120 2145 0 0 0.15 0.15 {}
