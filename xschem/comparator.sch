v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 60 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 80 0 0 {name=p5 lab=CLK}
C {ipin.sym} 0 100 0 0 {name=p6 lab=LE}
C {opin.sym} 0 120 0 0 {name=p7 lab=OUT}
C {opin.sym} 0 140 0 0 {name=p8 lab=OUTB}
T {Clock inverter} 300 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MCKP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 80 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 20 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 50 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 50 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {tail gate, resets and kick dummies} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=MCKN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 20 0 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 740 80 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 50 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 50 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {half of MCKP} 780 10 0 0 0.2 0.2 {}
T {StrongARM, PMOS input, outputs reset low} 300 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 280 0 0 {name=MTAIL l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=1.7p ps=21.36u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 310 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 250 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 280 0 0 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 280 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {tail switch, keeps TAIL near VDD at the 0.6 V input} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=MINP l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=3.4p ps=32.04u pd=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 310 0 0 {name=l13 sig_type=std_logic lab=DP}
C {lab_pin.sym} 740 250 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 700 280 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 280 0 0 {name=l16 sig_type=std_logic lab=TAIL}
T {4 um2 for offset, short L for current at 0.6 V input} 780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 280 0 0 {name=MINN l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=3.4p ps=32.04u pd=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 310 0 0 {name=l17 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1160 250 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1120 280 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1160 280 0 0 {name=l20 sig_type=std_logic lab=TAIL}
T {matched to MINP, own well on TAIL} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 280 0 0 {name=MLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 310 0 0 {name=l21 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1580 250 0 0 {name=l22 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1540 280 0 0 {name=l23 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1580 280 0 0 {name=l24 sig_type=std_logic lab=DP}
T {latch PMOS} 1620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 280 0 0 {name=MLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 310 0 0 {name=l25 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2000 250 0 0 {name=l26 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1960 280 0 0 {name=l27 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2000 280 0 0 {name=l28 sig_type=std_logic lab=DN}
T {matched to MLP} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 280 0 0 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 250 0 0 {name=l29 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2420 310 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 280 0 0 {name=l31 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2420 280 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {latch NMOS, pulls the losing side down} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 430 0 0 {name=l33 sig_type=std_logic lab=ON}
C {lab_pin.sym} 320 490 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 460 0 0 {name=l35 sig_type=std_logic lab=OP}
C {lab_pin.sym} 320 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to MXP} 360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 460 0 0 {name=MRDP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 430 0 0 {name=l37 sig_type=std_logic lab=DP}
C {lab_pin.sym} 740 490 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 460 0 0 {name=l39 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 740 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset, small to keep the nodes light} 780 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 460 0 0 {name=MRDN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 430 0 0 {name=l41 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1160 490 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 460 0 0 {name=l43 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1160 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as MRDP} 1200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 460 0 0 {name=MROP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 430 0 0 {name=l45 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1580 490 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 460 0 0 {name=l47 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1580 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as MRDP} 1620 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 460 0 0 {name=MRON l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 430 0 0 {name=l49 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2000 490 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 460 0 0 {name=l51 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2000 460 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as MRDP} 2040 420 0 0 0.2 0.2 {}
T {Kickback dummies} 300 630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 690 0 0 {name=MKP l=0.4u w=11.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.91p ad=1.955p ps=24.36u pd=12.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 720 0 0 {name=l53 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 660 0 0 {name=l54 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 690 0 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 690 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {same area as MINP, half the overlap, channel on while the pair is off} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 690 0 0 {name=MKN l=0.4u w=11.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.91p ad=1.955p ps=24.36u pd=12.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 720 0 0 {name=l57 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 740 660 0 0 {name=l58 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 700 690 0 0 {name=l59 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 690 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {matched to MKP} 780 650 0 0 0.2 0.2 {}
T {Isolating inverters} 300 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 920 0 0 {name=MIPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 950 0 0 {name=l61 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 320 890 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 920 0 0 {name=l63 sig_type=std_logic lab=OP}
C {lab_pin.sym} 320 920 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {wide PMOS lifts the threshold above the latch common mode} 360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 920 0 0 {name=MIPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 890 0 0 {name=l65 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 740 950 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 920 0 0 {name=l67 sig_type=std_logic lab=OP}
C {lab_pin.sym} 740 920 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wide NMOS switches early on the rising output} 780 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 920 0 0 {name=MINVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 950 0 0 {name=l69 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1160 890 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 920 0 0 {name=l71 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1160 920 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {same load on OP and ON whatever the latch holds} 1200 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 920 0 0 {name=MINVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 890 0 0 {name=l73 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1580 950 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 920 0 0 {name=l75 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1580 920 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as MIPN} 1620 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 920 0 0 {name=MLEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 950 0 0 {name=l77 sig_type=std_logic lab=LEB}
C {lab_pin.sym} 2000 890 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 920 0 0 {name=l79 sig_type=std_logic lab=LE}
C {lab_pin.sym} 2000 920 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {LE inverter, drives four small gates} 2040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 920 0 0 {name=MLEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 890 0 0 {name=l81 sig_type=std_logic lab=LEB}
C {lab_pin.sym} 2420 950 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 920 0 0 {name=l83 sig_type=std_logic lab=LE}
C {lab_pin.sym} 2420 920 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {half of MLEP} 2460 880 0 0 0.2 0.2 {}
T {NAND SR latch, inputs ORed with LEB} 300 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1150 0 0 {name=MQPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1180 0 0 {name=l85 sig_type=std_logic lab=QS}
C {lab_pin.sym} 320 1120 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1150 0 0 {name=l87 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 320 1150 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {OAI21, wide series PMOS carry the set} 360 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1150 0 0 {name=MQPL l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1180 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 1120 0 0 {name=l90 sig_type=std_logic lab=QS}
C {lab_pin.sym} 700 1150 0 0 {name=l91 sig_type=std_logic lab=LEB}
C {lab_pin.sym} 740 1150 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {series with PA, same width} 780 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1150 0 0 {name=MQPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1180 0 0 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1160 1120 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1150 0 0 {name=l95 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1160 1150 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {feedback PMOS, only holds the state} 1200 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1150 0 0 {name=MQNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1120 0 0 {name=l97 sig_type=std_logic lab=QM}
C {lab_pin.sym} 1580 1180 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1150 0 0 {name=l99 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1580 1150 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {parallel NMOS for the OR} 1620 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1150 0 0 {name=MQNL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 1120 0 0 {name=l101 sig_type=std_logic lab=QM}
C {lab_pin.sym} 2000 1180 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 1150 0 0 {name=l103 sig_type=std_logic lab=LEB}
C {lab_pin.sym} 2000 1150 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {as NA} 2040 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1150 0 0 {name=MQNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1120 0 0 {name=l105 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 1180 0 0 {name=l106 sig_type=std_logic lab=QM}
C {lab_pin.sym} 2380 1150 0 0 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 1150 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {series feedback NMOS} 2460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1330 0 0 {name=MQBPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1360 0 0 {name=l109 sig_type=std_logic lab=QBS}
C {lab_pin.sym} 320 1300 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1330 0 0 {name=l111 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 320 1330 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {OAI21, wide series PMOS carry the set} 360 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1330 0 0 {name=MQBPL l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1360 0 0 {name=l113 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 1300 0 0 {name=l114 sig_type=std_logic lab=QBS}
C {lab_pin.sym} 700 1330 0 0 {name=l115 sig_type=std_logic lab=LEB}
C {lab_pin.sym} 740 1330 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {series with PA, same width} 780 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1330 0 0 {name=MQBPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1360 0 0 {name=l117 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1160 1300 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1330 0 0 {name=l119 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1160 1330 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {feedback PMOS, only holds the state} 1200 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1330 0 0 {name=MQBNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1300 0 0 {name=l121 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 1580 1360 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1330 0 0 {name=l123 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1580 1330 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {parallel NMOS for the OR} 1620 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1330 0 0 {name=MQBNL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2000 1300 0 0 {name=l125 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 2000 1360 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 1330 0 0 {name=l127 sig_type=std_logic lab=LEB}
C {lab_pin.sym} 2000 1330 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {as NA} 2040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1330 0 0 {name=MQBNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1300 0 0 {name=l129 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 1360 0 0 {name=l130 sig_type=std_logic lab=QBM}
C {lab_pin.sym} 2380 1330 0 0 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 1330 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {series feedback NMOS} 2460 1290 0 0 0.2 0.2 {}
T {Output buffer} 300 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1590 0 0 {name=l133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 1530 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1560 0 0 {name=l135 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 1560 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {30 fF of switch gates per output} 360 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1530 0 0 {name=l137 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 1590 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1560 0 0 {name=l139 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 1560 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {half of MOP} 780 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1560 0 0 {name=MOBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1590 0 0 {name=l141 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1160 1530 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1560 0 0 {name=l143 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1160 1560 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {as MOP} 1200 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1560 0 0 {name=MOBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1530 0 0 {name=l145 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1580 1590 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1560 0 0 {name=l147 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 1560 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {as MON} 1620 1520 0 0 0.2 0.2 {}
T {Wire loads, layout estimate} 300 1730 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 300 1790 0 0 {name=CWCLKB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1760 0 0 {name=l149 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 300 1820 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {2f routing estimate} 330 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1790 0 0 {name=CWTAIL model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 720 1760 0 0 {name=l151 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 1820 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {1.5f routing estimate} 750 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1790 0 0 {name=CWDP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1140 1760 0 0 {name=l153 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1140 1820 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {1f routing estimate} 1170 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1790 0 0 {name=CWDN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 1760 0 0 {name=l155 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1560 1820 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {1f routing estimate} 1590 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 1790 0 0 {name=CWOP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 1760 0 0 {name=l157 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1980 1820 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {1f routing estimate} 2010 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1790 0 0 {name=CWON model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1760 0 0 {name=l159 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2400 1820 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {1f routing estimate} 2430 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1970 0 0 {name=CWOPB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 1940 0 0 {name=l161 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 300 2000 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {0.5f routing estimate} 330 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1970 0 0 {name=CWONB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 720 1940 0 0 {name=l163 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 720 2000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {0.5f routing estimate} 750 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1970 0 0 {name=CWQ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1140 1940 0 0 {name=l165 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 2000 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {1f routing estimate} 1170 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1970 0 0 {name=CWQB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 1940 0 0 {name=l167 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1560 2000 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {1f routing estimate} 1590 1930 0 0 0.2 0.2 {}
