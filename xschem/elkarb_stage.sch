v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=pia lab=ia}
C {devices/ipin.sym} -400 -270 0 0 {name=pib lab=ib}
C {devices/ipin.sym} -400 -240 0 0 {name=pc lab=c}
C {devices/opin.sym} -400 -210 0 0 {name=poa lab=oa}
C {devices/opin.sym} -400 -180 0 0 {name=pob lab=ob}
C {devices/iopin.sym} -400 -150 0 0 {name=pvdda lab=vdda}
C {devices/iopin.sym} -400 -120 0 0 {name=pvssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=cb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {local select, static while racing} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=cb}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=c}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vssa}
T {local select, static while racing} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MSAN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 lab=ya}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=cb}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=ia}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 lab=vssa}
T {small pass gate sets the rail delay, so its mismatch dominates} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MSAP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l13 lab=ia}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=c}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l15 lab=ya}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l16 lab=vdda}
T {equal to the NMOS half for both edges} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MXAN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 lab=ya}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 lab=c}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l19 lab=ib}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 lab=vssa}
T {same as the straight gate, so both paths match} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MXAP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l21 lab=ib}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l22 lab=cb}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l23 lab=ya}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l24 lab=vdda}
T {same as the straight gate} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MSBN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 lab=yb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 lab=cb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l27 lab=ib}
C {devices/lab_pin.sym} 320 100 0 1 {name=l28 lab=vssa}
T {mirror of rail A} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MSBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=ib}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=c}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=yb}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vdda}
T {mirror of rail A} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MXBN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 620 70 0 1 {name=l33 lab=yb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 620 130 0 1 {name=l35 lab=ia}
C {devices/lab_pin.sym} 620 100 0 1 {name=l36 lab=vssa}
T {mirror of rail A} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MXBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 620 220 0 1 {name=l37 lab=ia}
C {devices/lab_pin.sym} 580 250 0 0 {name=l38 lab=cb}
C {devices/lab_pin.sym} 620 280 0 1 {name=l39 lab=yb}
C {devices/lab_pin.sym} 620 250 0 1 {name=l40 lab=vdda}
T {mirror of rail A} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MIAP l=0.13u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.3p ad=3.3p ps=20.2u pd=20.2u}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l42 lab=ya}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l43 lab=oa}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l44 lab=vdda}
T {large input capacitance behind the small gate: spread over noise grows with it} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MIAN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l45 lab=oa}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l46 lab=ya}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l48 lab=vssa}
T {PMOS 1.25 x NMOS: switching point 0.58 V at tt, equal 3 um fingers} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MIBP l=0.13u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.3p ad=3.3p ps=20.2u pd=20.2u}
C {devices/lab_pin.sym} 920 70 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 880 100 0 0 {name=l50 lab=yb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l51 lab=ob}
C {devices/lab_pin.sym} 920 100 0 1 {name=l52 lab=vdda}
T {mirror of rail A} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MIBN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {devices/lab_pin.sym} 920 220 0 1 {name=l53 lab=ob}
C {devices/lab_pin.sym} 880 250 0 0 {name=l54 lab=yb}
C {devices/lab_pin.sym} 920 280 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 920 250 0 1 {name=l56 lab=vssa}
T {mirror of rail A} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CA model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l57 lab=oa}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l58 lab=vssa}
T {matched load, 2.7 um2} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CB model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l59 lab=ob}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l60 lab=vssa}
T {matched load, 2.7 um2} 1240 240 0 0 0.2 0.2 {}
