v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=plaunch lab=launch}
C {devices/opin.sym} -400 -270 0 0 {name=pla lab=la}
C {devices/opin.sym} -400 -240 0 0 {name=plb lab=lb}
C {devices/opin.sym} -400 -210 0 0 {name=plc lab=lc}
C {devices/iopin.sym} -400 -180 0 0 {name=pvdda lab=vdda}
C {devices/iopin.sym} -400 -150 0 0 {name=pvssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=launch}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=tn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {light load on the logic driver} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=tn}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=launch}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vssa}
T {light load on the logic driver} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MT2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=tn}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=tr}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdda}
T {drives three branch inputs, fanout about 2} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MT2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l13 lab=tr}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=tn}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l16 lab=vssa}
T {drives three branch inputs, fanout about 2} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MA1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 lab=tr}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l19 lab=ba}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 lab=vdda}
T {same in every branch} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MA1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l21 lab=ba}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l22 lab=tr}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l24 lab=vssa}
T {same in every branch} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MA2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=ba}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l27 lab=la}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l28 lab=vdda}
T {as strong as a chain stage, so la looks like a stage output} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MA2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l29 lab=la}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l30 lab=ba}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l32 lab=vssa}
T {as strong as a chain stage} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MB1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 620 70 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 580 100 0 0 {name=l34 lab=tr}
C {devices/lab_pin.sym} 620 130 0 1 {name=l35 lab=bb}
C {devices/lab_pin.sym} 620 100 0 1 {name=l36 lab=vdda}
T {same in every branch} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MB1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 220 0 1 {name=l37 lab=bb}
C {devices/lab_pin.sym} 580 250 0 0 {name=l38 lab=tr}
C {devices/lab_pin.sym} 620 280 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 620 250 0 1 {name=l40 lab=vssa}
T {same in every branch} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MB2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 920 70 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 880 100 0 0 {name=l42 lab=bb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l43 lab=lb}
C {devices/lab_pin.sym} 920 100 0 1 {name=l44 lab=vdda}
T {mirror of branch A} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MB2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 920 220 0 1 {name=l45 lab=lb}
C {devices/lab_pin.sym} 880 250 0 0 {name=l46 lab=bb}
C {devices/lab_pin.sym} 920 280 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 920 250 0 1 {name=l48 lab=vssa}
T {mirror of branch A} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MC1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 620 470 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 lab=tr}
C {devices/lab_pin.sym} 620 530 0 1 {name=l51 lab=bc}
C {devices/lab_pin.sym} 620 500 0 1 {name=l52 lab=vdda}
T {same in every branch} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MC1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 620 0 1 {name=l53 lab=bc}
C {devices/lab_pin.sym} 580 650 0 0 {name=l54 lab=tr}
C {devices/lab_pin.sym} 620 680 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 620 650 0 1 {name=l56 lab=vssa}
T {same in every branch} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MC2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 920 470 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 880 500 0 0 {name=l58 lab=bc}
C {devices/lab_pin.sym} 920 530 0 1 {name=l59 lab=lc}
C {devices/lab_pin.sym} 920 500 0 1 {name=l60 lab=vdda}
T {same as A and B, so the calibration edge matches} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MC2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 920 620 0 1 {name=l61 lab=lc}
C {devices/lab_pin.sym} 880 650 0 0 {name=l62 lab=bc}
C {devices/lab_pin.sym} 920 680 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 920 650 0 1 {name=l64 lab=vssa}
T {same as A and B} 940 690 0 0 0.2 0.2 {}
