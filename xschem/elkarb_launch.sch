v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 0 -20 0 {lab=launch}
N -20 -60 -20 0 {lab=launch}
N -20 0 -20 60 {lab=launch}
N 20 -30 20 0 {lab=tn}
N 20 0 20 30 {lab=tn}
N 20 -60 40 -60 {lab=vdda}
N 40 -60 40 -90 {lab=vdda}
N 40 -90 20 -90 {lab=vdda}
N 20 -90 20 -120 {lab=vdda}
N 20 60 40 60 {lab=vssa}
N 40 60 40 90 {lab=vssa}
N 40 90 20 90 {lab=vssa}
N 20 90 20 120 {lab=vssa}
N 20 0 260 0 {lab=tn}
N 260 0 480 0 {lab=tn}
N 480 -60 480 0 {lab=tn}
N 480 0 480 60 {lab=tn}
N 520 -30 520 0 {lab=tr}
N 520 0 520 30 {lab=tr}
N 520 -60 540 -60 {lab=vdda}
N 540 -60 540 -90 {lab=vdda}
N 540 -90 520 -90 {lab=vdda}
N 520 -90 520 -120 {lab=vdda}
N 520 60 540 60 {lab=vssa}
N 540 60 540 90 {lab=vssa}
N 540 90 520 90 {lab=vssa}
N 520 90 520 120 {lab=vssa}
N 520 0 700 0 {lab=tr}
N 700 0 900 0 {lab=tr}
N 900 0 900 -440 {lab=tr}
N 900 0 900 440 {lab=tr}
N 900 440 900 1000 {lab=tr}
N 900 -440 1080 -440 {lab=tr}
N 900 440 1080 440 {lab=tr}
N 900 1000 1080 1000 {lab=tr}
N 1080 -500 1080 -440 {lab=tr}
N 1080 -440 1080 -380 {lab=tr}
N 1120 -470 1120 -440 {lab=ba}
N 1120 -440 1120 -410 {lab=ba}
N 1120 -500 1140 -500 {lab=vdda}
N 1140 -500 1140 -530 {lab=vdda}
N 1140 -530 1120 -530 {lab=vdda}
N 1120 -530 1120 -560 {lab=vdda}
N 1120 -380 1140 -380 {lab=vssa}
N 1140 -380 1140 -350 {lab=vssa}
N 1140 -350 1120 -350 {lab=vssa}
N 1120 -350 1120 -320 {lab=vssa}
N 1120 -440 1300 -440 {lab=ba}
N 1300 -440 1480 -440 {lab=ba}
N 1480 -500 1480 -440 {lab=ba}
N 1480 -440 1480 -380 {lab=ba}
N 1520 -470 1520 -440 {lab=la}
N 1520 -440 1520 -410 {lab=la}
N 1520 -500 1540 -500 {lab=vdda}
N 1540 -500 1540 -530 {lab=vdda}
N 1540 -530 1520 -530 {lab=vdda}
N 1520 -530 1520 -560 {lab=vdda}
N 1520 -380 1540 -380 {lab=vssa}
N 1540 -380 1540 -350 {lab=vssa}
N 1540 -350 1520 -350 {lab=vssa}
N 1520 -350 1520 -320 {lab=vssa}
N 1520 -440 1900 -440 {lab=la}
N 1080 500 1080 440 {lab=tr}
N 1080 440 1080 380 {lab=tr}
N 1120 470 1120 440 {lab=bb}
N 1120 440 1120 410 {lab=bb}
N 1120 500 1140 500 {lab=vdda}
N 1140 500 1140 530 {lab=vdda}
N 1140 530 1120 530 {lab=vdda}
N 1120 530 1120 560 {lab=vdda}
N 1120 380 1140 380 {lab=vssa}
N 1140 380 1140 350 {lab=vssa}
N 1140 350 1120 350 {lab=vssa}
N 1120 350 1120 320 {lab=vssa}
N 1120 440 1300 440 {lab=bb}
N 1300 440 1480 440 {lab=bb}
N 1480 500 1480 440 {lab=bb}
N 1480 440 1480 380 {lab=bb}
N 1520 470 1520 440 {lab=lb}
N 1520 440 1520 410 {lab=lb}
N 1520 500 1540 500 {lab=vdda}
N 1540 500 1540 530 {lab=vdda}
N 1540 530 1520 530 {lab=vdda}
N 1520 530 1520 560 {lab=vdda}
N 1520 380 1540 380 {lab=vssa}
N 1540 380 1540 350 {lab=vssa}
N 1540 350 1520 350 {lab=vssa}
N 1520 350 1520 320 {lab=vssa}
N 1520 440 1900 440 {lab=lb}
N 1080 940 1080 1000 {lab=tr}
N 1080 1000 1080 1060 {lab=tr}
N 1120 970 1120 1000 {lab=bc}
N 1120 1000 1120 1030 {lab=bc}
N 1120 940 1140 940 {lab=vdda}
N 1140 940 1140 910 {lab=vdda}
N 1140 910 1120 910 {lab=vdda}
N 1120 910 1120 880 {lab=vdda}
N 1120 1060 1140 1060 {lab=vssa}
N 1140 1060 1140 1180 {lab=vssa}
N 1140 1180 1140 1240 {lab=vssa}
N 1120 1090 1120 1150 {lab=nc}
N 1120 1180 1140 1180 {lab=vssa}
N 1120 1210 1120 1240 {lab=vssa}
N 1120 1240 1140 1240 {lab=vssa}
N 1120 1000 1200 1000 {lab=bc}
N 1200 1000 1280 1000 {lab=bc}
N 1280 1000 1300 1000 {lab=bc}
N 1280 970 1280 1000 {lab=bc}
N 1280 910 1280 880 {lab=vdda}
N 1280 940 1300 940 {lab=vdda}
N 1300 940 1300 910 {lab=vdda}
N 1300 910 1280 910 {lab=vdda}
N -400 1300 1040 1300 {lab=cal}
N 1040 1300 1040 1180 {lab=cal}
N 1040 1180 1080 1180 {lab=cal}
N 1040 1300 1220 1300 {lab=cal}
N 1220 1300 1220 940 {lab=cal}
N 1220 940 1240 940 {lab=cal}
N 1300 1000 1480 1000 {lab=bc}
N 1480 940 1480 1000 {lab=bc}
N 1480 1000 1480 1060 {lab=bc}
N 1520 970 1520 1000 {lab=lc}
N 1520 1000 1520 1030 {lab=lc}
N 1520 940 1540 940 {lab=vdda}
N 1540 940 1540 910 {lab=vdda}
N 1540 910 1520 910 {lab=vdda}
N 1520 910 1520 880 {lab=vdda}
N 1520 1060 1540 1060 {lab=vssa}
N 1540 1060 1540 1090 {lab=vssa}
N 1540 1090 1520 1090 {lab=vssa}
N 1520 1090 1520 1120 {lab=vssa}
N 1520 1000 1900 1000 {lab=lc}
N -400 -640 -360 -640 {lab=vdda}
N -400 1160 -360 1160 {lab=vssa}
C {devices/ipin.sym} -400 0 0 0 {name=plaunch lab=launch}
C {devices/opin.sym} 1900 -440 0 0 {name=pla lab=la}
C {devices/opin.sym} 1900 440 0 0 {name=plb lab=lb}
C {devices/opin.sym} 1900 1000 0 0 {name=plc lab=lc}
C {devices/iopin.sym} -400 -640 0 1 {name=pvdda lab=vdda}
C {devices/iopin.sym} -400 1160 0 1 {name=pvssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MT2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MT2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=MA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MA2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -380 0 0 {name=MA2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 2 1 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 2 1 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 2 1 {name=MB2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 2 1 {name=MB2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 940 0 0 {name=MC1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=MC1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 940 0 0 {name=MC2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=MC2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MC3N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 940 0 0 {name=MC3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/ipin.sym} -400 1300 0 0 {name=pcal lab=cal}
C {devices/vdd.sym} 1280 880 0 0 {name=l24 lab=vdda global=false}
C {devices/lab_wire.sym} 1120 1120 0 0 {name=l25 lab=nc}
C {devices/vdd.sym} 20 -120 0 0 {name=l1 lab=vdda global=false}
C {devices/gnd.sym} 20 120 0 0 {name=l2 lab=vssa global=false}
C {devices/lab_wire.sym} 260 0 0 0 {name=l3 lab=tn}
C {devices/vdd.sym} 520 -120 0 0 {name=l4 lab=vdda global=false}
C {devices/gnd.sym} 520 120 0 0 {name=l5 lab=vssa global=false}
C {devices/lab_wire.sym} 700 0 0 0 {name=l6 lab=tr}
C {devices/vdd.sym} 1120 -560 0 0 {name=l7 lab=vdda global=false}
C {devices/gnd.sym} 1120 -320 0 0 {name=l8 lab=vssa global=false}
C {devices/lab_wire.sym} 1300 -440 0 0 {name=l9 lab=ba}
C {devices/vdd.sym} 1520 -560 0 0 {name=l10 lab=vdda global=false}
C {devices/gnd.sym} 1520 -320 0 0 {name=l11 lab=vssa global=false}
C {devices/vdd.sym} 1120 560 2 0 {name=l12 lab=vdda global=false}
C {devices/gnd.sym} 1120 320 2 0 {name=l13 lab=vssa global=false}
C {devices/lab_wire.sym} 1300 440 0 0 {name=l14 lab=bb}
C {devices/vdd.sym} 1520 560 2 0 {name=l15 lab=vdda global=false}
C {devices/gnd.sym} 1520 320 2 0 {name=l16 lab=vssa global=false}
C {devices/vdd.sym} 1120 880 0 0 {name=l17 lab=vdda global=false}
C {devices/gnd.sym} 1120 1240 0 0 {name=l18 lab=vssa global=false}
C {devices/lab_wire.sym} 1300 1000 0 0 {name=l19 lab=bc}
C {devices/vdd.sym} 1520 880 0 0 {name=l20 lab=vdda global=false}
C {devices/gnd.sym} 1520 1120 0 0 {name=l21 lab=vssa global=false}
C {devices/vdd.sym} -360 -640 0 0 {name=l22 lab=vdda global=false}
C {devices/gnd.sym} -360 1160 0 0 {name=l23 lab=vssa global=false}
T {light load on the logic driver} 110 -70 0 0 0.2 0.2 {}
T {light load on the logic driver} 110 50 0 0 0.2 0.2 {}
T {drives three branch inputs,
fanout about 3} 610 -80 0 0 0.2 0.2 {}
T {drives three branch inputs,
fanout about 3} 610 40 0 0 0.2 0.2 {}
T {same in branches A and B} 1210 -510 0 0 0.2 0.2 {}
T {same in branches A and B} 1210 -390 0 0 0.2 0.2 {}
T {half a chain stage: la only drives
stage 1's gates, and power is tight} 1610 -520 0 0 0.2 0.2 {}
T {half a chain stage} 1610 -390 0 0 0.2 0.2 {}
T {same in branches A and B} 1210 490 0 0 0.2 0.2 {}
T {same in branches A and B} 1210 370 0 0 0.2 0.2 {}
T {mirror of branch A} 1610 490 0 0 0.2 0.2 {}
T {mirror of branch A} 1610 370 0 0 0.2 0.2 {}
T {full strength for the lc driver} 880 900 0 0 0.2 0.2 {}
T {NAND with cal: stacked NMOS
twice as wide, so bc falls as in A and B} 860 1100 0 0 0.2 0.2 {}
T {holds bc high, lc low and quiet
in chain mode; static, so small} 1320 860 0 0 0.2 0.2 {}
T {chain-stage strength: lc feeds both
calmux rails over the length of the chain} 1610 920 0 0 0.2 0.2 {}
T {chain-stage strength} 1610 1050 0 0 0.2 0.2 {}
T {branch A} 940 -620 0 0 0.3 0.3 {}
T {branch B} 940 590 0 0 0.3 0.3 {}
T {branch C, to the calibration mux} 940 820 0 0 0.3 0.3 {}
