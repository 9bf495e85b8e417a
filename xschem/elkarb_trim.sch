v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -560 0 0 {name=p1 lab=ra}
C {devices/ipin.sym} 0 -520 0 0 {name=p2 lab=rb}
C {devices/ipin.sym} 0 -480 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} 0 -440 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} 0 -400 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} 0 -360 0 0 {name=p6 lab=t3}
C {devices/iopin.sym} 0 -320 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} 0 -280 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l10 lab=t3b}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l11 lab=t3}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l12 lab=vdda}
T {rail select inverter; static between queries, minimum for leakage} 360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l13 lab=t3b}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l15 lab=t3}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l16 lab=vssa}
T {rail select inverter NMOS} 360 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=MNP1A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 -330 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -880 -270 0 0 {name=l18 lab=na0}
C {devices/lab_pin.sym} -920 -300 0 0 {name=l19 lab=t0}
C {devices/lab_pin.sym} -880 -300 0 0 {name=l20 lab=vdda}
T {NAND2 of the bit and the rail select; static, so minimum} -840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -180 0 0 {name=MNP2A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 -210 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} -880 -150 0 0 {name=l22 lab=na0}
C {devices/lab_pin.sym} -920 -180 0 0 {name=l23 lab=t3}
C {devices/lab_pin.sym} -880 -180 0 0 {name=l24 lab=vdda}
T {NAND2 PMOS} -840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -60 0 0 {name=MNN1A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 -90 0 0 {name=l25 lab=na0}
C {devices/lab_pin.sym} -880 -30 0 0 {name=l26 lab=ma0}
C {devices/lab_pin.sym} -920 -60 0 0 {name=l27 lab=t0}
C {devices/lab_pin.sym} -880 -60 0 0 {name=l28 lab=vssa}
T {NAND2 NMOS} -840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 60 0 0 {name=MNN2A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 30 0 0 {name=l29 lab=ma0}
C {devices/lab_pin.sym} -880 90 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} -920 60 0 0 {name=l31 lab=t3}
C {devices/lab_pin.sym} -880 60 0 0 {name=l32 lab=vssa}
T {NAND2 NMOS} -840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -180 0 0 {name=MGPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -1180 -210 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} -1180 -150 0 0 {name=l34 lab=ga0}
C {devices/lab_pin.sym} -1220 -180 0 0 {name=l35 lab=na0}
C {devices/lab_pin.sym} -1180 -180 0 0 {name=l36 lab=vdda}
T {gate driver: every switch gate is held by one inverter, so the load on the rail does not depend on the other rail's code} -1140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -60 0 0 {name=MGNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -1180 -90 0 0 {name=l37 lab=ga0}
C {devices/lab_pin.sym} -1180 -30 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} -1220 -60 0 0 {name=l39 lab=na0}
C {devices/lab_pin.sym} -1180 -60 0 0 {name=l40 lab=vssa}
T {gate driver NMOS} -1140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -120 0 0 {name=MSA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -1480 -150 0 0 {name=l41 lab=pa0}
C {devices/lab_pin.sym} -1480 -90 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} -1520 -120 0 0 {name=l43 lab=ga0}
C {devices/lab_pin.sym} -1480 -120 0 0 {name=l44 lab=vssa}
T {switch, 1 x the unit width: R times C stays a few ps against a 40 ps edge} -1440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1660 -200 0 0 {name=CA0_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1660 -230 0 0 {name=l45 lab=ra}
C {devices/lab_pin.sym} -1660 -170 0 0 {name=l46 lab=pa0}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -1620 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 300 0 0 {name=MNP1A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 270 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} -880 330 0 0 {name=l48 lab=na1}
C {devices/lab_pin.sym} -920 300 0 0 {name=l49 lab=t1}
C {devices/lab_pin.sym} -880 300 0 0 {name=l50 lab=vdda}
T {NAND2 of the bit and the rail select; static, so minimum} -840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 420 0 0 {name=MNP2A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 390 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} -880 450 0 0 {name=l52 lab=na1}
C {devices/lab_pin.sym} -920 420 0 0 {name=l53 lab=t3}
C {devices/lab_pin.sym} -880 420 0 0 {name=l54 lab=vdda}
T {NAND2 PMOS} -840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 540 0 0 {name=MNN1A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 510 0 0 {name=l55 lab=na1}
C {devices/lab_pin.sym} -880 570 0 0 {name=l56 lab=ma1}
C {devices/lab_pin.sym} -920 540 0 0 {name=l57 lab=t1}
C {devices/lab_pin.sym} -880 540 0 0 {name=l58 lab=vssa}
T {NAND2 NMOS} -840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 660 0 0 {name=MNN2A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 630 0 0 {name=l59 lab=ma1}
C {devices/lab_pin.sym} -880 690 0 0 {name=l60 lab=vssa}
C {devices/lab_pin.sym} -920 660 0 0 {name=l61 lab=t3}
C {devices/lab_pin.sym} -880 660 0 0 {name=l62 lab=vssa}
T {NAND2 NMOS} -840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 420 0 0 {name=MGPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -1180 390 0 0 {name=l63 lab=vdda}
C {devices/lab_pin.sym} -1180 450 0 0 {name=l64 lab=ga1}
C {devices/lab_pin.sym} -1220 420 0 0 {name=l65 lab=na1}
C {devices/lab_pin.sym} -1180 420 0 0 {name=l66 lab=vdda}
T {gate driver: every switch gate is held by one inverter, so the load on the rail does not depend on the other rail's code} -1140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 540 0 0 {name=MGNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -1180 510 0 0 {name=l67 lab=ga1}
C {devices/lab_pin.sym} -1180 570 0 0 {name=l68 lab=vssa}
C {devices/lab_pin.sym} -1220 540 0 0 {name=l69 lab=na1}
C {devices/lab_pin.sym} -1180 540 0 0 {name=l70 lab=vssa}
T {gate driver NMOS} -1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 480 0 0 {name=MSA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} -1480 450 0 0 {name=l71 lab=pa1}
C {devices/lab_pin.sym} -1480 510 0 0 {name=l72 lab=vssa}
C {devices/lab_pin.sym} -1520 480 0 0 {name=l73 lab=ga1}
C {devices/lab_pin.sym} -1480 480 0 0 {name=l74 lab=vssa}
T {switch, 2 x the unit width: R times C stays a few ps against a 40 ps edge} -1440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1660 400 0 0 {name=CA1_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1660 370 0 0 {name=l75 lab=ra}
C {devices/lab_pin.sym} -1660 430 0 0 {name=l76 lab=pa1}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -1620 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1820 400 0 0 {name=CA1_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1820 370 0 0 {name=l77 lab=ra}
C {devices/lab_pin.sym} -1820 430 0 0 {name=l78 lab=pa1}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -1780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 900 0 0 {name=MNP1A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 870 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} -880 930 0 0 {name=l80 lab=na2}
C {devices/lab_pin.sym} -920 900 0 0 {name=l81 lab=t2}
C {devices/lab_pin.sym} -880 900 0 0 {name=l82 lab=vdda}
T {NAND2 of the bit and the rail select; static, so minimum} -840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1020 0 0 {name=MNP2A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 990 0 0 {name=l83 lab=vdda}
C {devices/lab_pin.sym} -880 1050 0 0 {name=l84 lab=na2}
C {devices/lab_pin.sym} -920 1020 0 0 {name=l85 lab=t3}
C {devices/lab_pin.sym} -880 1020 0 0 {name=l86 lab=vdda}
T {NAND2 PMOS} -840 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1140 0 0 {name=MNN1A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 1110 0 0 {name=l87 lab=na2}
C {devices/lab_pin.sym} -880 1170 0 0 {name=l88 lab=ma2}
C {devices/lab_pin.sym} -920 1140 0 0 {name=l89 lab=t2}
C {devices/lab_pin.sym} -880 1140 0 0 {name=l90 lab=vssa}
T {NAND2 NMOS} -840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1260 0 0 {name=MNN2A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -880 1230 0 0 {name=l91 lab=ma2}
C {devices/lab_pin.sym} -880 1290 0 0 {name=l92 lab=vssa}
C {devices/lab_pin.sym} -920 1260 0 0 {name=l93 lab=t3}
C {devices/lab_pin.sym} -880 1260 0 0 {name=l94 lab=vssa}
T {NAND2 NMOS} -840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1020 0 0 {name=MGPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -1180 990 0 0 {name=l95 lab=vdda}
C {devices/lab_pin.sym} -1180 1050 0 0 {name=l96 lab=ga2}
C {devices/lab_pin.sym} -1220 1020 0 0 {name=l97 lab=na2}
C {devices/lab_pin.sym} -1180 1020 0 0 {name=l98 lab=vdda}
T {gate driver: every switch gate is held by one inverter, so the load on the rail does not depend on the other rail's code} -1140 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1140 0 0 {name=MGNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -1180 1110 0 0 {name=l99 lab=ga2}
C {devices/lab_pin.sym} -1180 1170 0 0 {name=l100 lab=vssa}
C {devices/lab_pin.sym} -1220 1140 0 0 {name=l101 lab=na2}
C {devices/lab_pin.sym} -1180 1140 0 0 {name=l102 lab=vssa}
T {gate driver NMOS} -1140 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 1080 0 0 {name=MSA2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} -1480 1050 0 0 {name=l103 lab=pa2}
C {devices/lab_pin.sym} -1480 1110 0 0 {name=l104 lab=vssa}
C {devices/lab_pin.sym} -1520 1080 0 0 {name=l105 lab=ga2}
C {devices/lab_pin.sym} -1480 1080 0 0 {name=l106 lab=vssa}
T {switch, 4 x the unit width: R times C stays a few ps against a 40 ps edge} -1440 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1660 1000 0 0 {name=CA2_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1660 970 0 0 {name=l107 lab=ra}
C {devices/lab_pin.sym} -1660 1030 0 0 {name=l108 lab=pa2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -1620 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1820 1000 0 0 {name=CA2_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1820 970 0 0 {name=l109 lab=ra}
C {devices/lab_pin.sym} -1820 1030 0 0 {name=l110 lab=pa2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -1780 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1980 1000 0 0 {name=CA2_2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1980 970 0 0 {name=l111 lab=ra}
C {devices/lab_pin.sym} -1980 1030 0 0 {name=l112 lab=pa2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -1940 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2140 1000 0 0 {name=CA2_3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -2140 970 0 0 {name=l113 lab=ra}
C {devices/lab_pin.sym} -2140 1030 0 0 {name=l114 lab=pa2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} -2100 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MNP1B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l116 lab=nb0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l117 lab=t0}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l118 lab=vdda}
T {NAND2 of the bit and the rail select; static, so minimum} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=MNP2B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l120 lab=nb0}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l121 lab=t3b}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l122 lab=vdda}
T {NAND2 PMOS} 960 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=MNN1B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l123 lab=nb0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l124 lab=mb0}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l125 lab=t0}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l126 lab=vssa}
T {NAND2 NMOS} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNN2B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 30 0 0 {name=l127 lab=mb0}
C {devices/lab_pin.sym} 920 90 0 0 {name=l128 lab=vssa}
C {devices/lab_pin.sym} 880 60 0 0 {name=l129 lab=t3b}
C {devices/lab_pin.sym} 920 60 0 0 {name=l130 lab=vssa}
T {NAND2 NMOS} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=MGPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l132 lab=gb0}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l133 lab=nb0}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l134 lab=vdda}
T {gate driver: every switch gate is held by one inverter, so the load on the rail does not depend on the other rail's code} 1260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MGNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l135 lab=gb0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l136 lab=vssa}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l137 lab=nb0}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l138 lab=vssa}
T {gate driver NMOS} 1260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -120 0 0 {name=MSB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l139 lab=pb0}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l140 lab=vssa}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l141 lab=gb0}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l142 lab=vssa}
T {switch, 1 x the unit width: R times C stays a few ps against a 40 ps edge} 1560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -200 0 0 {name=CB0_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -230 0 0 {name=l143 lab=rb}
C {devices/lab_pin.sym} 1660 -170 0 0 {name=l144 lab=pb0}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 1700 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MNP1B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 270 0 0 {name=l145 lab=vdda}
C {devices/lab_pin.sym} 920 330 0 0 {name=l146 lab=nb1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l147 lab=t1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l148 lab=vdda}
T {NAND2 of the bit and the rail select; static, so minimum} 960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 0 0 {name=MNP2B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 390 0 0 {name=l149 lab=vdda}
C {devices/lab_pin.sym} 920 450 0 0 {name=l150 lab=nb1}
C {devices/lab_pin.sym} 880 420 0 0 {name=l151 lab=t3b}
C {devices/lab_pin.sym} 920 420 0 0 {name=l152 lab=vdda}
T {NAND2 PMOS} 960 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNN1B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 510 0 0 {name=l153 lab=nb1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l154 lab=mb1}
C {devices/lab_pin.sym} 880 540 0 0 {name=l155 lab=t1}
C {devices/lab_pin.sym} 920 540 0 0 {name=l156 lab=vssa}
T {NAND2 NMOS} 960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MNN2B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 630 0 0 {name=l157 lab=mb1}
C {devices/lab_pin.sym} 920 690 0 0 {name=l158 lab=vssa}
C {devices/lab_pin.sym} 880 660 0 0 {name=l159 lab=t3b}
C {devices/lab_pin.sym} 920 660 0 0 {name=l160 lab=vssa}
T {NAND2 NMOS} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=MGPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l161 lab=vdda}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l162 lab=gb1}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l163 lab=nb1}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l164 lab=vdda}
T {gate driver: every switch gate is held by one inverter, so the load on the rail does not depend on the other rail's code} 1260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=MGNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l165 lab=gb1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l166 lab=vssa}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l167 lab=nb1}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l168 lab=vssa}
T {gate driver NMOS} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MSB1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l169 lab=pb1}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l170 lab=vssa}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l171 lab=gb1}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l172 lab=vssa}
T {switch, 2 x the unit width: R times C stays a few ps against a 40 ps edge} 1560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 400 0 0 {name=CB1_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l173 lab=rb}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l174 lab=pb1}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 1700 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 400 0 0 {name=CB1_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l175 lab=rb}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l176 lab=pb1}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 1860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MNP1B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 870 0 0 {name=l177 lab=vdda}
C {devices/lab_pin.sym} 920 930 0 0 {name=l178 lab=nb2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l179 lab=t2}
C {devices/lab_pin.sym} 920 900 0 0 {name=l180 lab=vdda}
T {NAND2 of the bit and the rail select; static, so minimum} 960 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=MNP2B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 990 0 0 {name=l181 lab=vdda}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l182 lab=nb2}
C {devices/lab_pin.sym} 880 1020 0 0 {name=l183 lab=t3b}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l184 lab=vdda}
T {NAND2 PMOS} 960 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=MNN1B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l185 lab=nb2}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l186 lab=mb2}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l187 lab=t2}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l188 lab=vssa}
T {NAND2 NMOS} 960 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=MNN2B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l189 lab=mb2}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l190 lab=vssa}
C {devices/lab_pin.sym} 880 1260 0 0 {name=l191 lab=t3b}
C {devices/lab_pin.sym} 920 1260 0 0 {name=l192 lab=vssa}
T {NAND2 NMOS} 960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=MGPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l193 lab=vdda}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l194 lab=gb2}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l195 lab=nb2}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l196 lab=vdda}
T {gate driver: every switch gate is held by one inverter, so the load on the rail does not depend on the other rail's code} 1260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MGNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l197 lab=gb2}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l198 lab=vssa}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l199 lab=nb2}
C {devices/lab_pin.sym} 1220 1140 0 0 {name=l200 lab=vssa}
T {gate driver NMOS} 1260 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1080 0 0 {name=MSB2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l201 lab=pb2}
C {devices/lab_pin.sym} 1520 1110 0 0 {name=l202 lab=vssa}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l203 lab=gb2}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l204 lab=vssa}
T {switch, 4 x the unit width: R times C stays a few ps against a 40 ps edge} 1560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1000 0 0 {name=CB2_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 970 0 0 {name=l205 lab=rb}
C {devices/lab_pin.sym} 1660 1030 0 0 {name=l206 lab=pb2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 1700 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1000 0 0 {name=CB2_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l207 lab=rb}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l208 lab=pb2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 1000 0 0 {name=CB2_2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l209 lab=rb}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l210 lab=pb2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 2020 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 1000 0 0 {name=CB2_3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l211 lab=rb}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l212 lab=pb2}
T {unit cap 1.15u x 1.15u, 1.32 um square, above the 1.3 um square minimum} 2180 980 0 0 0.2 0.2 {}
