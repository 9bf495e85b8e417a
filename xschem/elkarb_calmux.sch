v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -460 0 0 {name=p1 lab=xa}
C {devices/ipin.sym} -900 460 0 0 {name=p2 lab=xb}
C {devices/ipin.sym} -450 -640 1 0 {name=p3 lab=lc}
C {devices/ipin.sym} -900 0 0 0 {name=p4 lab=cal}
C {devices/opin.sym} 260 -370 0 0 {name=p5 lab=ra}
C {devices/opin.sym} 260 370 0 0 {name=p6 lab=rb}
C {devices/iopin.sym} -900 -700 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -900 -660 0 0 {name=p8 lab=vssa}
T {mode select} -860 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -50 0 0 {name=MCP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 50 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 -50 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 50 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -780 -80 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -780 80 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} -780 50 0 1 {name=l4 lab=vssa}
N -820 -50 -820 0 {}
N -820 0 -820 50 {}
N -780 -20 -780 0 {}
N -780 0 -780 20 {}
C {devices/lab_pin.sym} -630 -80 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} -630 -50 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} -630 80 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} -630 50 0 1 {name=l8 lab=vssa}
N -670 -50 -670 0 {}
N -670 0 -670 50 {}
N -630 -20 -630 0 {}
N -630 0 -630 20 {}
N -900 0 -820 0 {lab=cal}
N -780 0 -720 0 {lab=calb}
N -720 0 -670 0 {lab=calb}
N -630 0 -560 0 {lab=cals}
C {devices/lab_wire.sym} -750 0 0 0 {name=w1 lab=calb}
C {devices/lab_wire.sym} -600 0 0 0 {name=w2 lab=cals}
T {P 4u, N 2u each: the on gates of either mode are held by equal devices against the racing edge's kick} -860 100 0 0 0.2 0.2 {}
T {cals} -540 -20 0 0 0.2 0.2 {}
T {calb} -760 -20 0 0 0.2 0.2 {}
N -720 -360 -720 0 {lab=calb}
N -720 0 -720 360 {lab=calb}
N -560 -540 -560 -180 {lab=cals}
N -560 -180 -560 0 {lab=cals}
N -560 0 -560 180 {lab=cals}
N -560 180 -560 540 {lab=cals}
N -450 -640 -450 -260 {lab=lc}
N -450 -260 -450 260 {lab=lc}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 1 0 {name=MXPA l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -420 3 0 {name=MXNA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {devices/lab_pin.sym} -300 -480 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -300 -440 0 0 {name=l10 lab=vssa}
N -330 -480 -330 -460 {lab=xa}
N -330 -460 -330 -440 {lab=xa}
N -900 -460 -330 -460 {lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 1 0 {name=MLPA l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -220 3 0 {name=MLNA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} -300 -240 0 0 {name=l12 lab=vssa}
N -330 -280 -330 -260 {lab=lc}
N -330 -260 -330 -240 {lab=lc}
N -450 -260 -330 -260 {lab=lc}
N -270 -480 -270 -440 {lab=ma}
N -270 -440 -270 -370 {lab=ma}
N -270 -370 -270 -280 {lab=ma}
N -270 -280 -270 -240 {lab=ma}
N -270 -370 -120 -370 {lab=ma}
N -300 -520 -300 -540 {lab=cals}
N -300 -540 -560 -540 {lab=cals}
N -300 -400 -300 -360 {lab=calb}
N -300 -360 -300 -320 {lab=calb}
N -300 -360 -720 -360 {lab=calb}
N -300 -200 -300 -180 {lab=cals}
N -300 -180 -560 -180 {lab=cals}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=MD1PA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -320 0 0 {name=MD1NA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} -80 -420 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l16 lab=vssa}
N -120 -420 -120 -370 {}
N -120 -370 -120 -320 {}
N -80 -390 -80 -370 {}
N -80 -370 -80 -350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MD2PA l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=1.71p ps=19.36u pd=9.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -320 0 0 {name=MD2NA l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l20 lab=vssa}
N 80 -420 80 -370 {}
N 80 -370 80 -320 {}
N 120 -390 120 -370 {}
N 120 -370 120 -350 {}
N -80 -370 80 -370 {lab=da}
C {devices/lab_wire.sym} -200 -370 0 0 {name=w3 lab=ma}
C {devices/lab_wire.sym} 0 -370 0 0 {name=w4 lab=da}
N 120 -370 260 -370 {lab=ra}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 1 1 {name=MXPB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 420 3 1 {name=MXNB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {devices/lab_pin.sym} -300 480 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} -300 440 0 0 {name=l22 lab=vssa}
N -330 480 -330 460 {lab=xb}
N -330 460 -330 440 {lab=xb}
N -900 460 -330 460 {lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 1 1 {name=MLPB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 3 1 {name=MLNB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=2.12p ps=9.52u pd=14.12u}
C {devices/lab_pin.sym} -300 280 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} -300 240 0 0 {name=l24 lab=vssa}
N -330 280 -330 260 {lab=lc}
N -330 260 -330 240 {lab=lc}
N -450 260 -330 260 {lab=lc}
N -270 480 -270 440 {lab=mb}
N -270 440 -270 370 {lab=mb}
N -270 370 -270 280 {lab=mb}
N -270 280 -270 240 {lab=mb}
N -270 370 -120 370 {lab=mb}
N -300 520 -300 540 {lab=cals}
N -300 540 -560 540 {lab=cals}
N -300 400 -300 360 {lab=calb}
N -300 360 -300 320 {lab=calb}
N -300 360 -720 360 {lab=calb}
N -300 200 -300 180 {lab=cals}
N -300 180 -560 180 {lab=cals}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 420 2 1 {name=MD1PB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 320 2 1 {name=MD1NB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} -80 450 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -80 420 0 1 {name=l26 lab=vdda}
C {devices/lab_pin.sym} -80 290 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} -80 320 0 1 {name=l28 lab=vssa}
N -120 420 -120 370 {}
N -120 370 -120 320 {}
N -80 390 -80 370 {}
N -80 370 -80 350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 2 1 {name=MD2PB l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=1.71p ps=19.36u pd=9.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 2 1 {name=MD2NB l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 120 450 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 120 420 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 120 290 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 120 320 0 1 {name=l32 lab=vssa}
N 80 420 80 370 {}
N 80 370 80 320 {}
N 120 390 120 370 {}
N 120 370 120 350 {}
N -80 370 80 370 {lab=db}
C {devices/lab_wire.sym} -200 370 0 0 {name=w5 lab=mb}
C {devices/lab_wire.sym} 0 370 0 0 {name=w6 lab=db}
N 120 370 260 370 {lab=rb}
T {rail A} -900 -560 0 0 0.3 0.3 {}
T {rail B} -900 540 0 0 0.3 0.3 {}
T {chain gate 8u N and 8u P: wide, so that the mux node follows xa} -250 -530 0 0 0.2 0.2 {}
T {calibration gate: equal to the chain gate, so the mux node sees one load in both modes} -250 -330 0 0 0.2 0.2 {}
T {first inverter P/N 1.5: switching point near vdda/2, so both modes cross it at the same level} -140 -490 0 0 0.2 0.2 {}
T {rail driver 9u P, 1u N: sets the trim step and the slew at the arbiter} 60 -250 0 0 0.2 0.2 {}
T {chain gate 8u N and 8u P: wide, so that the mux node follows xa} -250 510 0 0 0.2 0.2 {}
T {calibration gate: equal to the chain gate, so the mux node sees one load in both modes} -250 310 0 0 0.2 0.2 {}
T {first inverter P/N 1.5: switching point near vdda/2, so both modes cross it at the same level} -140 470 0 0 0.2 0.2 {}
T {rail driver 9u P, 1u N: sets the trim step and the slew at the arbiter} 60 250 0 0 0.2 0.2 {}
