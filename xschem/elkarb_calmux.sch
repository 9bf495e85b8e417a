v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -460 0 0 {name=p1 lab=xa}
C {devices/ipin.sym} 0 -420 0 0 {name=p2 lab=xb}
C {devices/ipin.sym} 0 -380 0 0 {name=p3 lab=lc}
C {devices/ipin.sym} 0 -340 0 0 {name=p4 lab=cal}
C {devices/opin.sym} 0 -300 0 0 {name=p5 lab=ra}
C {devices/opin.sym} 0 -260 0 0 {name=p6 lab=rb}
C {devices/iopin.sym} 0 -220 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} 0 -180 0 0 {name=p8 lab=vssa}
T {cal inverter, shared by both rails} -100 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l10 lab=calb}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l11 lab=cal}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l12 lab=vdda}
T {cal is static during a race} 60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l13 lab=calb}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l15 lab=cal}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l16 lab=vssa}
T {cal is static during a race} 60 -560 0 0 0.2 0.2 {}
T {rail A} -800 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=MXNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -680 -230 0 0 {name=l17 lab=xa}
C {devices/lab_pin.sym} -680 -170 0 0 {name=l18 lab=ma}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l19 lab=calb}
C {devices/lab_pin.sym} -680 -200 0 0 {name=l20 lab=vssa}
T {chain gate; its resistance adds to the first inverter's input noise} -640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -80 0 0 {name=MXPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -680 -110 0 0 {name=l21 lab=xa}
C {devices/lab_pin.sym} -680 -50 0 0 {name=l22 lab=ma}
C {devices/lab_pin.sym} -720 -80 0 0 {name=l23 lab=cal}
C {devices/lab_pin.sym} -680 -80 0 0 {name=l24 lab=vdda}
T {chain gate PMOS} -640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 40 0 0 {name=MLNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -680 10 0 0 {name=l25 lab=lc}
C {devices/lab_pin.sym} -680 70 0 0 {name=l26 lab=ma}
C {devices/lab_pin.sym} -720 40 0 0 {name=l27 lab=cal}
C {devices/lab_pin.sym} -680 40 0 0 {name=l28 lab=vssa}
T {calibration gate, equal to the chain gate so both paths see the same mux node} -640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 160 0 0 {name=MLPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -680 130 0 0 {name=l29 lab=lc}
C {devices/lab_pin.sym} -680 190 0 0 {name=l30 lab=ma}
C {devices/lab_pin.sym} -720 160 0 0 {name=l31 lab=calb}
C {devices/lab_pin.sym} -680 160 0 0 {name=l32 lab=vdda}
T {calibration gate PMOS} -640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 300 0 0 {name=MD1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -680 270 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} -680 330 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} -720 300 0 0 {name=l35 lab=ma}
C {devices/lab_pin.sym} -680 300 0 0 {name=l36 lab=vdda}
T {small: only resets the node between queries} -640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 420 0 0 {name=MD1NA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -680 390 0 0 {name=l37 lab=da}
C {devices/lab_pin.sym} -680 450 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} -720 420 0 0 {name=l39 lab=ma}
C {devices/lab_pin.sym} -680 420 0 0 {name=l40 lab=vssa}
T {skewed up: the racing edge falls here, and a weak PMOS fights it less} -640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 560 0 0 {name=MD2PA l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=1.71p ps=19.36u pd=9.76u}
C {devices/lab_pin.sym} -680 530 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} -680 590 0 0 {name=l42 lab=ra}
C {devices/lab_pin.sym} -720 560 0 0 {name=l43 lab=da}
C {devices/lab_pin.sym} -680 560 0 0 {name=l44 lab=vdda}
T {drives the rising rail: sets the trim step and the slew at the arbiter; two fingers halve the drain} -640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 680 0 0 {name=MD2NA l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} -680 650 0 0 {name=l45 lab=ra}
C {devices/lab_pin.sym} -680 710 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} -720 680 0 0 {name=l47 lab=da}
C {devices/lab_pin.sym} -680 680 0 0 {name=l48 lab=vssa}
T {small: only returns the rail low between queries} -640 660 0 0 0.2 0.2 {}
T {rail B} 600 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MXNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l49 lab=xb}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l50 lab=mb}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l51 lab=calb}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l52 lab=vssa}
T {chain gate; its resistance adds to the first inverter's input noise} 760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MXPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l53 lab=xb}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l54 lab=mb}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l55 lab=cal}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l56 lab=vdda}
T {chain gate PMOS} 760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MLNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 10 0 0 {name=l57 lab=lc}
C {devices/lab_pin.sym} 720 70 0 0 {name=l58 lab=mb}
C {devices/lab_pin.sym} 680 40 0 0 {name=l59 lab=cal}
C {devices/lab_pin.sym} 720 40 0 0 {name=l60 lab=vssa}
T {calibration gate, equal to the chain gate so both paths see the same mux node} 760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MLPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 130 0 0 {name=l61 lab=lc}
C {devices/lab_pin.sym} 720 190 0 0 {name=l62 lab=mb}
C {devices/lab_pin.sym} 680 160 0 0 {name=l63 lab=calb}
C {devices/lab_pin.sym} 720 160 0 0 {name=l64 lab=vdda}
T {calibration gate PMOS} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MD1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 270 0 0 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 720 330 0 0 {name=l66 lab=db}
C {devices/lab_pin.sym} 680 300 0 0 {name=l67 lab=mb}
C {devices/lab_pin.sym} 720 300 0 0 {name=l68 lab=vdda}
T {small: only resets the node between queries} 760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MD1NB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 390 0 0 {name=l69 lab=db}
C {devices/lab_pin.sym} 720 450 0 0 {name=l70 lab=vssa}
C {devices/lab_pin.sym} 680 420 0 0 {name=l71 lab=mb}
C {devices/lab_pin.sym} 720 420 0 0 {name=l72 lab=vssa}
T {skewed up: the racing edge falls here, and a weak PMOS fights it less} 760 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MD2PB l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.06p ad=1.71p ps=19.36u pd=9.76u}
C {devices/lab_pin.sym} 720 530 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 720 590 0 0 {name=l74 lab=rb}
C {devices/lab_pin.sym} 680 560 0 0 {name=l75 lab=db}
C {devices/lab_pin.sym} 720 560 0 0 {name=l76 lab=vdda}
T {drives the rising rail: sets the trim step and the slew at the arbiter; two fingers halve the drain} 760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MD2NB l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {devices/lab_pin.sym} 720 650 0 0 {name=l77 lab=rb}
C {devices/lab_pin.sym} 720 710 0 0 {name=l78 lab=vssa}
C {devices/lab_pin.sym} 680 680 0 0 {name=l79 lab=db}
C {devices/lab_pin.sym} 720 680 0 0 {name=l80 lab=vssa}
T {small: only returns the rail low between queries} 760 660 0 0 0.2 0.2 {}
