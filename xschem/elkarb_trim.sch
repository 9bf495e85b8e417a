v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -220 320 -190 {lab=vssa}
N 320 -250 320 -280 {lab=ma0}
N 320 -310 360 -310 {lab=vssa}
N 320 -340 320 -400 {lab=na0}
N 320 -400 460 -400 {lab=na0}
N 460 -400 540 -400 {lab=na0}
N 320 -430 320 -460 {lab=vdda}
N 460 -430 460 -460 {lab=vdda}
N 40 -310 240 -310 {lab=t0}
N 240 -310 280 -310 {lab=t0}
N 240 -310 240 -430 {lab=t0}
N 240 -430 280 -430 {lab=t0}
N 160 -220 280 -220 {lab=t3}
N 160 -490 400 -490 {lab=t3}
N 400 -490 400 -430 {lab=t3}
N 400 -430 420 -430 {lab=t3}
N 620 -220 620 -190 {lab=vssa}
N 620 -340 620 -370 {lab=vdda}
N 540 -400 540 -340 {lab=na0}
N 540 -340 540 -220 {lab=na0}
N 540 -340 580 -340 {lab=na0}
N 540 -220 580 -220 {lab=na0}
N 620 -250 620 -280 {lab=ga0}
N 620 -280 620 -310 {lab=ga0}
N 620 -280 700 -280 {lab=ga0}
N 700 -280 700 -170 {lab=ga0}
N 700 -170 760 -170 {lab=ga0}
N 820 -220 820 -190 {lab=vssa}
N 760 -170 760 -220 {lab=ga0}
N 760 -220 780 -220 {lab=ga0}
N 820 -250 920 -250 {lab=pa0}
N 920 -250 920 -280 {lab=pa0}
N 920 -340 1660 -340 {lab=ra}
N 320 -620 320 -590 {lab=vssa}
N 320 -650 320 -680 {lab=ma1}
N 320 -710 360 -710 {lab=vssa}
N 320 -740 320 -800 {lab=na1}
N 320 -800 460 -800 {lab=na1}
N 460 -800 540 -800 {lab=na1}
N 320 -830 320 -860 {lab=vdda}
N 460 -830 460 -860 {lab=vdda}
N 80 -710 240 -710 {lab=t1}
N 240 -710 280 -710 {lab=t1}
N 240 -710 240 -830 {lab=t1}
N 240 -830 280 -830 {lab=t1}
N 160 -620 280 -620 {lab=t3}
N 160 -890 400 -890 {lab=t3}
N 400 -890 400 -830 {lab=t3}
N 400 -830 420 -830 {lab=t3}
N 620 -620 620 -590 {lab=vssa}
N 620 -740 620 -770 {lab=vdda}
N 540 -800 540 -740 {lab=na1}
N 540 -740 540 -620 {lab=na1}
N 540 -740 580 -740 {lab=na1}
N 540 -620 580 -620 {lab=na1}
N 620 -650 620 -680 {lab=ga1}
N 620 -680 620 -710 {lab=ga1}
N 620 -680 700 -680 {lab=ga1}
N 700 -680 700 -570 {lab=ga1}
N 700 -570 760 -570 {lab=ga1}
N 820 -620 820 -590 {lab=vssa}
N 760 -570 760 -620 {lab=ga1}
N 760 -620 780 -620 {lab=ga1}
N 960 -620 960 -590 {lab=vssa}
N 900 -570 900 -620 {lab=ga1}
N 900 -620 920 -620 {lab=ga1}
N 760 -570 900 -570 {lab=ga1}
N 820 -650 960 -650 {lab=pa1}
N 960 -650 1060 -650 {lab=pa1}
N 1060 -650 1060 -680 {lab=pa1}
N 1060 -680 1140 -680 {lab=pa1}
N 1060 -740 1140 -740 {lab=ra}
N 1140 -740 1660 -740 {lab=ra}
N 320 -1020 320 -990 {lab=vssa}
N 320 -1050 320 -1080 {lab=ma2}
N 320 -1110 360 -1110 {lab=vssa}
N 320 -1140 320 -1200 {lab=na2}
N 320 -1200 460 -1200 {lab=na2}
N 460 -1200 540 -1200 {lab=na2}
N 320 -1230 320 -1260 {lab=vdda}
N 460 -1230 460 -1260 {lab=vdda}
N 120 -1110 240 -1110 {lab=t2}
N 240 -1110 280 -1110 {lab=t2}
N 240 -1110 240 -1230 {lab=t2}
N 240 -1230 280 -1230 {lab=t2}
N 160 -1020 280 -1020 {lab=t3}
N 160 -1290 400 -1290 {lab=t3}
N 400 -1290 400 -1230 {lab=t3}
N 400 -1230 420 -1230 {lab=t3}
N 620 -1020 620 -990 {lab=vssa}
N 620 -1140 620 -1170 {lab=vdda}
N 540 -1200 540 -1140 {lab=na2}
N 540 -1140 540 -1020 {lab=na2}
N 540 -1140 580 -1140 {lab=na2}
N 540 -1020 580 -1020 {lab=na2}
N 620 -1050 620 -1080 {lab=ga2}
N 620 -1080 620 -1110 {lab=ga2}
N 620 -1080 700 -1080 {lab=ga2}
N 700 -1080 700 -970 {lab=ga2}
N 700 -970 760 -970 {lab=ga2}
N 820 -1020 820 -990 {lab=vssa}
N 760 -970 760 -1020 {lab=ga2}
N 760 -1020 780 -1020 {lab=ga2}
N 960 -1020 960 -990 {lab=vssa}
N 900 -970 900 -1020 {lab=ga2}
N 900 -1020 920 -1020 {lab=ga2}
N 760 -970 900 -970 {lab=ga2}
N 820 -1050 960 -1050 {lab=pa2}
N 1100 -1020 1100 -990 {lab=vssa}
N 1040 -970 1040 -1020 {lab=ga2}
N 1040 -1020 1060 -1020 {lab=ga2}
N 900 -970 1040 -970 {lab=ga2}
N 960 -1050 1100 -1050 {lab=pa2}
N 1240 -1020 1240 -990 {lab=vssa}
N 1180 -970 1180 -1020 {lab=ga2}
N 1180 -1020 1200 -1020 {lab=ga2}
N 1040 -970 1180 -970 {lab=ga2}
N 1100 -1050 1240 -1050 {lab=pa2}
N 1240 -1050 1340 -1050 {lab=pa2}
N 1340 -1050 1340 -1080 {lab=pa2}
N 1340 -1080 1420 -1080 {lab=pa2}
N 1340 -1140 1420 -1140 {lab=ra}
N 1420 -1080 1500 -1080 {lab=pa2}
N 1420 -1140 1500 -1140 {lab=ra}
N 1500 -1080 1580 -1080 {lab=pa2}
N 1500 -1140 1580 -1140 {lab=ra}
N 1580 -1140 1660 -1140 {lab=ra}
N 1660 -340 1660 -740 {lab=ra}
N 1660 -740 1660 -1140 {lab=ra}
N 1660 -1140 1660 -1380 {lab=ra}
N 1660 -1380 -100 -1380 {lab=ra}
N 160 -20 160 -220 {lab=t3}
N 160 -220 160 -490 {lab=t3}
N 160 -490 160 -620 {lab=t3}
N 160 -620 160 -890 {lab=t3}
N 160 -890 160 -1020 {lab=t3}
N 160 -1020 160 -1290 {lab=t3}
N 320 220 320 190 {lab=vssa}
N 320 250 320 280 {lab=mb0}
N 320 310 360 310 {lab=vssa}
N 320 340 320 400 {lab=nb0}
N 320 400 460 400 {lab=nb0}
N 460 400 540 400 {lab=nb0}
N 320 430 320 460 {lab=vdda}
N 460 430 460 460 {lab=vdda}
N 40 310 240 310 {lab=t0}
N 240 310 280 310 {lab=t0}
N 240 310 240 430 {lab=t0}
N 240 430 280 430 {lab=t0}
N 160 220 280 220 {lab=t3b}
N 160 490 400 490 {lab=t3b}
N 400 490 400 430 {lab=t3b}
N 400 430 420 430 {lab=t3b}
N 620 220 620 190 {lab=vssa}
N 620 340 620 370 {lab=vdda}
N 540 400 540 340 {lab=nb0}
N 540 340 540 220 {lab=nb0}
N 540 340 580 340 {lab=nb0}
N 540 220 580 220 {lab=nb0}
N 620 250 620 280 {lab=gb0}
N 620 280 620 310 {lab=gb0}
N 620 280 700 280 {lab=gb0}
N 700 280 700 170 {lab=gb0}
N 700 170 760 170 {lab=gb0}
N 820 220 820 190 {lab=vssa}
N 760 170 760 220 {lab=gb0}
N 760 220 780 220 {lab=gb0}
N 820 250 920 250 {lab=pb0}
N 920 250 920 280 {lab=pb0}
N 920 340 1660 340 {lab=rb}
N 320 620 320 590 {lab=vssa}
N 320 650 320 680 {lab=mb1}
N 320 710 360 710 {lab=vssa}
N 320 740 320 800 {lab=nb1}
N 320 800 460 800 {lab=nb1}
N 460 800 540 800 {lab=nb1}
N 320 830 320 860 {lab=vdda}
N 460 830 460 860 {lab=vdda}
N 80 710 240 710 {lab=t1}
N 240 710 280 710 {lab=t1}
N 240 710 240 830 {lab=t1}
N 240 830 280 830 {lab=t1}
N 160 620 280 620 {lab=t3b}
N 160 890 400 890 {lab=t3b}
N 400 890 400 830 {lab=t3b}
N 400 830 420 830 {lab=t3b}
N 620 620 620 590 {lab=vssa}
N 620 740 620 770 {lab=vdda}
N 540 800 540 740 {lab=nb1}
N 540 740 540 620 {lab=nb1}
N 540 740 580 740 {lab=nb1}
N 540 620 580 620 {lab=nb1}
N 620 650 620 680 {lab=gb1}
N 620 680 620 710 {lab=gb1}
N 620 680 700 680 {lab=gb1}
N 700 680 700 570 {lab=gb1}
N 700 570 760 570 {lab=gb1}
N 820 620 820 590 {lab=vssa}
N 760 570 760 620 {lab=gb1}
N 760 620 780 620 {lab=gb1}
N 960 620 960 590 {lab=vssa}
N 900 570 900 620 {lab=gb1}
N 900 620 920 620 {lab=gb1}
N 760 570 900 570 {lab=gb1}
N 820 650 960 650 {lab=pb1}
N 960 650 1060 650 {lab=pb1}
N 1060 650 1060 680 {lab=pb1}
N 1060 680 1140 680 {lab=pb1}
N 1060 740 1140 740 {lab=rb}
N 1140 740 1660 740 {lab=rb}
N 320 1020 320 990 {lab=vssa}
N 320 1050 320 1080 {lab=mb2}
N 320 1110 360 1110 {lab=vssa}
N 320 1140 320 1200 {lab=nb2}
N 320 1200 460 1200 {lab=nb2}
N 460 1200 540 1200 {lab=nb2}
N 320 1230 320 1260 {lab=vdda}
N 460 1230 460 1260 {lab=vdda}
N 120 1110 240 1110 {lab=t2}
N 240 1110 280 1110 {lab=t2}
N 240 1110 240 1230 {lab=t2}
N 240 1230 280 1230 {lab=t2}
N 160 1020 280 1020 {lab=t3b}
N 160 1290 400 1290 {lab=t3b}
N 400 1290 400 1230 {lab=t3b}
N 400 1230 420 1230 {lab=t3b}
N 620 1020 620 990 {lab=vssa}
N 620 1140 620 1170 {lab=vdda}
N 540 1200 540 1140 {lab=nb2}
N 540 1140 540 1020 {lab=nb2}
N 540 1140 580 1140 {lab=nb2}
N 540 1020 580 1020 {lab=nb2}
N 620 1050 620 1080 {lab=gb2}
N 620 1080 620 1110 {lab=gb2}
N 620 1080 700 1080 {lab=gb2}
N 700 1080 700 970 {lab=gb2}
N 700 970 760 970 {lab=gb2}
N 820 1020 820 990 {lab=vssa}
N 760 970 760 1020 {lab=gb2}
N 760 1020 780 1020 {lab=gb2}
N 960 1020 960 990 {lab=vssa}
N 900 970 900 1020 {lab=gb2}
N 900 1020 920 1020 {lab=gb2}
N 760 970 900 970 {lab=gb2}
N 820 1050 960 1050 {lab=pb2}
N 1100 1020 1100 990 {lab=vssa}
N 1040 970 1040 1020 {lab=gb2}
N 1040 1020 1060 1020 {lab=gb2}
N 900 970 1040 970 {lab=gb2}
N 960 1050 1100 1050 {lab=pb2}
N 1240 1020 1240 990 {lab=vssa}
N 1180 970 1180 1020 {lab=gb2}
N 1180 1020 1200 1020 {lab=gb2}
N 1040 970 1180 970 {lab=gb2}
N 1100 1050 1240 1050 {lab=pb2}
N 1240 1050 1340 1050 {lab=pb2}
N 1340 1050 1340 1080 {lab=pb2}
N 1340 1080 1420 1080 {lab=pb2}
N 1340 1140 1420 1140 {lab=rb}
N 1420 1080 1500 1080 {lab=pb2}
N 1420 1140 1500 1140 {lab=rb}
N 1500 1080 1580 1080 {lab=pb2}
N 1500 1140 1580 1140 {lab=rb}
N 1580 1140 1660 1140 {lab=rb}
N 1660 340 1660 740 {lab=rb}
N 1660 740 1660 1140 {lab=rb}
N 1660 1140 1660 1380 {lab=rb}
N 1660 1380 -100 1380 {lab=rb}
N 160 20 160 220 {lab=t3b}
N 160 220 160 490 {lab=t3b}
N 160 490 160 620 {lab=t3b}
N 160 620 160 890 {lab=t3b}
N 160 890 160 1020 {lab=t3b}
N 160 1020 160 1290 {lab=t3b}
N 40 -310 40 20 {lab=t0}
N 40 20 40 310 {lab=t0}
N -100 20 40 20 {lab=t0}
N 80 -710 80 60 {lab=t1}
N 80 60 80 710 {lab=t1}
N -100 60 80 60 {lab=t1}
N 120 -1110 120 100 {lab=t2}
N 120 100 120 1110 {lab=t2}
N -100 100 120 100 {lab=t2}
N 320 -60 320 -90 {lab=vdda}
N 320 60 320 90 {lab=vssa}
N -100 -20 160 -20 {lab=t3}
N 160 -20 260 -20 {lab=t3}
N 260 -60 260 -20 {lab=t3}
N 260 -20 260 60 {lab=t3}
N 260 -60 280 -60 {lab=t3}
N 260 60 280 60 {lab=t3}
N 320 -30 320 20 {lab=t3b}
N 320 20 320 30 {lab=t3b}
N 320 20 160 20 {lab=t3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -220 0 0 {name=MNN2A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -310 0 0 {name=MNN1A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -430 0 0 {name=MNP1A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -430 0 0 {name=MNP2A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {NAND of bit and rail select: static between queries, so minimum} 460 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 -310 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 -460 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 320 -280 0 0 {name=l5 sig_type=std_logic lab=ma0}
C {devices/lab_wire.sym} 540 -400 0 0 {name=l6 sig_type=std_logic lab=na0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 0 {name=MGNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -340 0 0 {name=MGPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {gate driver: static, so near minimum, and one per group so that a rail's load never follows the other rail's code} 660 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 700 -280 0 0 {name=l9 sig_type=std_logic lab=ga0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=MSA0_0 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.187p ad=0.187p ps=1.78u pd=1.78u}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {bit 0 switch 0.55u: one unit at full weight sets the LSB} 780 -160 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 920 -250 0 0 {name=l11 sig_type=std_logic lab=pa0}
C {sg13g2_pr/cap_cmim.sym} 920 -310 0 0 {name=CA0_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -620 0 0 {name=MNN2A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -710 0 0 {name=MNN1A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -830 0 0 {name=MNP1A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -830 0 0 {name=MNP2A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 -710 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -860 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 -860 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 320 -680 0 0 {name=l16 sig_type=std_logic lab=ma1}
C {devices/lab_wire.sym} 540 -800 0 0 {name=l17 sig_type=std_logic lab=na1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -620 0 0 {name=MGNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -740 0 0 {name=MGPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 700 -680 0 0 {name=l20 sig_type=std_logic lab=ga1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -620 0 0 {name=MSA1_0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -620 0 0 {name=MSA1_1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 960 -590 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {bit 1 switch 2 x 0.4u: narrower, because the pair's wiring loads each unit less} 780 -560 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1060 -650 0 0 {name=l23 sig_type=std_logic lab=pa1}
C {sg13g2_pr/cap_cmim.sym} 1060 -710 0 0 {name=CA1_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 -710 0 0 {name=CA1_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1020 0 0 {name=MNN2A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1110 0 0 {name=MNN1A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1230 0 0 {name=MNP1A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -1230 0 0 {name=MNP2A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -990 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 -1110 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -1260 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 -1260 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 320 -1080 0 0 {name=l28 sig_type=std_logic lab=ma2}
C {devices/lab_wire.sym} 540 -1200 0 0 {name=l29 sig_type=std_logic lab=na2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1020 0 0 {name=MGNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1140 0 0 {name=MGPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 -990 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 700 -1080 0 0 {name=l32 sig_type=std_logic lab=ga2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1020 0 0 {name=MSA2_0 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 820 -990 0 1 {name=l33 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -1020 0 0 {name=MSA2_1 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 960 -990 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1020 0 0 {name=MSA2_2 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1100 -990 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -1020 0 0 {name=MSA2_3 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1240 -990 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {bit 2 switch 4 x 0.34u: narrower still, for a binary weight on the extracted layout} 780 -960 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1340 -1050 0 0 {name=l37 sig_type=std_logic lab=pa2}
C {sg13g2_pr/cap_cmim.sym} 1340 -1110 0 0 {name=CA2_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 -1110 0 0 {name=CA2_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -1110 0 0 {name=CA2_2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 -1110 0 0 {name=CA2_3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
T {unit 1.15 x 1.15 um (1.32 um2): the smallest MIM that meets MIM.a and MIM.f} 1280 -1200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 -1380 0 0 {name=pra lab=ra}
T {rail A} 140 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 2 1 {name=MNN2B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 310 2 1 {name=MNN1B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 430 2 1 {name=MNP1B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 430 2 1 {name=MNP2B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 190 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 310 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 460 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 460 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 320 280 0 0 {name=l42 sig_type=std_logic lab=mb0}
C {devices/lab_wire.sym} 540 400 0 0 {name=l43 sig_type=std_logic lab=nb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 2 1 {name=MGNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 2 1 {name=MGPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 190 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 370 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 700 280 0 0 {name=l46 sig_type=std_logic lab=gb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 2 1 {name=MSB0_0 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.187p ad=0.187p ps=1.78u pd=1.78u}
C {devices/lab_pin.sym} 820 190 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 920 250 0 0 {name=l48 sig_type=std_logic lab=pb0}
C {sg13g2_pr/cap_cmim.sym} 920 310 2 1 {name=CB0_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 2 1 {name=MNN2B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 710 2 1 {name=MNN1B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 830 2 1 {name=MNP1B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 830 2 1 {name=MNP2B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 590 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 710 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 860 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 860 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 320 680 0 0 {name=l53 sig_type=std_logic lab=mb1}
C {devices/lab_wire.sym} 540 800 0 0 {name=l54 sig_type=std_logic lab=nb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 2 1 {name=MGNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 2 1 {name=MGPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 590 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 770 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 700 680 0 0 {name=l57 sig_type=std_logic lab=gb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 2 1 {name=MSB1_0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 820 590 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 620 2 1 {name=MSB1_1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 960 590 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 1060 650 0 0 {name=l60 sig_type=std_logic lab=pb1}
C {sg13g2_pr/cap_cmim.sym} 1060 710 2 1 {name=CB1_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 710 2 1 {name=CB1_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 2 1 {name=MNN2B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1110 2 1 {name=MNN1B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1230 2 1 {name=MNP1B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1230 2 1 {name=MNP2B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 990 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 1110 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 1260 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 320 1080 0 0 {name=l65 sig_type=std_logic lab=mb2}
C {devices/lab_wire.sym} 540 1200 0 0 {name=l66 sig_type=std_logic lab=nb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 2 1 {name=MGNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1140 2 1 {name=MGPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 990 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 700 1080 0 0 {name=l69 sig_type=std_logic lab=gb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 2 1 {name=MSB2_0 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 820 990 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1020 2 1 {name=MSB2_1 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 960 990 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1020 2 1 {name=MSB2_2 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1020 2 1 {name=MSB2_3 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1156p ad=0.1156p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1240 990 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 1340 1050 0 0 {name=l74 sig_type=std_logic lab=pb2}
C {sg13g2_pr/cap_cmim.sym} 1340 1110 2 1 {name=CB2_0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 1110 2 1 {name=CB2_1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 1110 2 1 {name=CB2_2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 1110 2 1 {name=CB2_3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/ipin.sym} -100 1380 0 0 {name=prb lab=rb}
T {rail B, the mirror image of rail A} 140 1330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 20 0 0 {name=pt0 lab=t0}
C {devices/ipin.sym} -100 60 0 0 {name=pt1 lab=t1}
C {devices/ipin.sym} -100 100 0 0 {name=pt2 lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {rail select inverter: static, so minimum} 360 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 90 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {devices/lab_wire.sym} 160 20 0 0 {name=l77 sig_type=std_logic lab=t3b}
C {devices/ipin.sym} -100 -20 0 0 {name=pt3 lab=t3}
C {devices/iopin.sym} -100 1500 0 1 {name=pvdda lab=vdda}
C {devices/iopin.sym} -100 1540 0 1 {name=pvssa lab=vssa}
