v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -560 -360 -560 {lab=vdda}
N -400 560 -360 560 {lab=vssa}
N 170 -360 170 -320 {lab=ia}
N 170 -320 170 -280 {lab=ia}
N 170 -160 170 -120 {lab=ib}
N 170 -120 170 -80 {lab=ib}
N 230 -360 230 -320 {lab=ya}
N 230 -320 230 -280 {lab=ya}
N 230 -160 230 -120 {lab=ya}
N 230 -120 230 -80 {lab=ya}
N 230 -320 560 -320 {lab=ya}
N 230 -120 560 -120 {lab=ya}
N 560 -120 560 -320 {lab=ya}
N 560 -320 1040 -320 {lab=ya}
N -320 -440 200 -440 {lab=c}
N 200 -440 200 -400 {lab=c}
N 200 -240 200 -220 {lab=cb}
N 200 -220 200 -200 {lab=cb}
N 200 -220 880 -220 {lab=cb}
N 880 -220 880 0 {lab=cb}
N 200 -40 200 0 {lab=c}
N 1040 -390 1040 -320 {lab=ya}
N 1040 -320 1040 -250 {lab=ya}
N 1080 -360 1080 -320 {lab=oa}
N 1080 -320 1080 -280 {lab=oa}
N 1080 -320 1360 -320 {lab=oa}
N 1360 -320 1500 -320 {lab=oa}
N 1080 -390 1100 -390 {lab=vdda}
N 1100 -390 1100 -420 {lab=vdda}
N 1100 -420 1080 -420 {lab=vdda}
N 1080 -420 1080 -460 {lab=vdda}
N 1080 -250 1100 -250 {lab=vssa}
N 1100 -250 1100 -220 {lab=vssa}
N 1100 -220 1080 -220 {lab=vssa}
N 1080 -220 1080 0 {lab=vssa}
N 1360 -320 1360 -280 {lab=oa}
N 1360 -220 1360 0 {lab=vssa}
N 170 360 170 320 {lab=ib}
N 170 320 170 280 {lab=ib}
N 170 160 170 120 {lab=ia}
N 170 120 170 80 {lab=ia}
N 230 360 230 320 {lab=yb}
N 230 320 230 280 {lab=yb}
N 230 160 230 120 {lab=yb}
N 230 120 230 80 {lab=yb}
N 230 320 560 320 {lab=yb}
N 230 120 560 120 {lab=yb}
N 560 120 560 320 {lab=yb}
N 560 320 1040 320 {lab=yb}
N -320 440 200 440 {lab=c}
N 200 440 200 400 {lab=c}
N 200 240 200 220 {lab=cb}
N 200 220 200 200 {lab=cb}
N 200 220 880 220 {lab=cb}
N 880 220 880 0 {lab=cb}
N 200 40 200 0 {lab=c}
N 1040 390 1040 320 {lab=yb}
N 1040 320 1040 250 {lab=yb}
N 1080 360 1080 320 {lab=ob}
N 1080 320 1080 280 {lab=ob}
N 1080 320 1360 320 {lab=ob}
N 1360 320 1500 320 {lab=ob}
N 1080 390 1100 390 {lab=vdda}
N 1100 390 1100 420 {lab=vdda}
N 1100 420 1080 420 {lab=vdda}
N 1080 420 1080 460 {lab=vdda}
N 1080 250 1100 250 {lab=vssa}
N 1100 250 1100 220 {lab=vssa}
N 1100 220 1080 220 {lab=vssa}
N 1080 220 1080 0 {lab=vssa}
N 1360 320 1360 280 {lab=ob}
N 1360 220 1360 0 {lab=vssa}
N -400 -320 -240 -320 {lab=ia}
N -240 -320 170 -320 {lab=ia}
N -240 -320 -240 120 {lab=ia}
N -240 120 170 120 {lab=ia}
N -400 320 -160 320 {lab=ib}
N -160 320 170 320 {lab=ib}
N -160 320 -160 -120 {lab=ib}
N -160 -120 170 -120 {lab=ib}
N -400 0 -320 0 {lab=c}
N -320 -440 -320 0 {lab=c}
N -320 0 -320 440 {lab=c}
N -320 0 200 0 {lab=c}
N 200 0 740 0 {lab=c}
N 740 -60 740 0 {lab=c}
N 740 0 740 60 {lab=c}
N 780 -30 780 0 {lab=cb}
N 780 0 780 30 {lab=cb}
N 780 0 880 0 {lab=cb}
N 780 -60 800 -60 {lab=vdda}
N 800 -60 800 -90 {lab=vdda}
N 800 -90 780 -90 {lab=vdda}
N 780 -90 780 -110 {lab=vdda}
N 780 60 800 60 {lab=vssa}
N 800 60 800 90 {lab=vssa}
N 800 90 780 90 {lab=vssa}
N 780 90 780 110 {lab=vssa}
N 1080 0 1360 0 {lab=vssa}
N 1360 0 1440 0 {lab=vssa}
C {devices/ipin.sym} -400 -320 0 0 {name=pia lab=ia}
C {devices/ipin.sym} -400 320 0 0 {name=pib lab=ib}
C {devices/ipin.sym} -400 0 0 0 {name=pc lab=c}
C {devices/opin.sym} 1500 -320 0 0 {name=poa lab=oa}
C {devices/opin.sym} 1500 320 0 0 {name=pob lab=ob}
C {devices/iopin.sym} -400 -560 0 1 {name=pvdda lab=vdda}
C {devices/iopin.sym} -400 560 0 1 {name=pvssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 1 1 {name=MSAN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 3 1 {name=MSAP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 1 1 {name=MXAN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 3 1 {name=MXAP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 1 0 {name=MSBN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 3 0 {name=MSBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 1 0 {name=MXBN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 3 0 {name=MXBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -390 0 0 {name=MIAP l=0.13u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.3p ad=3.3p ps=20.2u pd=20.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -250 0 0 {name=MIAN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 390 2 1 {name=MIBP l=0.13u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.3p ad=3.3p ps=20.2u pd=20.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 250 2 1 {name=MIBN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sg13g2_pr/cap_cmim.sym} 1360 -250 0 0 {name=CA model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 250 2 1 {name=CB model=cap_cmim w=1.65e-6 l=1.65e-6 m=1 spiceprefix=X}
C {devices/vdd.sym} -360 -560 0 0 {name=l1 lab=vdda global=false}
C {devices/gnd.sym} -360 560 0 0 {name=l2 lab=vssa global=false}
C {devices/vdd.sym} 200 -360 2 0 {name=l3 lab=vdda global=false}
C {devices/vdd.sym} 200 -160 2 0 {name=l4 lab=vdda global=false}
C {devices/gnd.sym} 200 -280 2 0 {name=l5 lab=vssa global=false}
C {devices/gnd.sym} 200 -80 2 0 {name=l6 lab=vssa global=false}
C {devices/vdd.sym} 1080 -460 0 0 {name=l7 lab=vdda global=false}
C {devices/vdd.sym} 200 360 0 0 {name=l8 lab=vdda global=false}
C {devices/vdd.sym} 200 160 0 0 {name=l9 lab=vdda global=false}
C {devices/gnd.sym} 200 280 0 0 {name=l10 lab=vssa global=false}
C {devices/gnd.sym} 200 80 0 0 {name=l11 lab=vssa global=false}
C {devices/vdd.sym} 1080 460 2 0 {name=l12 lab=vdda global=false}
C {devices/vdd.sym} 780 -110 0 0 {name=l13 lab=vdda global=false}
C {devices/gnd.sym} 780 110 0 0 {name=l14 lab=vssa global=false}
C {devices/gnd.sym} 1440 0 0 0 {name=l15 lab=vssa global=false}
C {devices/lab_wire.sym} 560 -320 0 0 {name=l16 lab=ya}
C {devices/lab_wire.sym} 560 320 0 0 {name=l17 lab=yb}
C {devices/lab_wire.sym} 880 0 0 0 {name=l18 lab=cb}
T {equal to the NMOS half for both edges} 250 -430 0 0 0.2 0.2 {}
T {small pass gate sets the rail delay, so its
mismatch dominates} 250 -270 0 0 0.2 0.2 {}
T {same as the straight gate} 250 -205 0 0 0.2 0.2 {}
T {same as the straight gate, so both paths
match} 250 -70 0 0 0.2 0.2 {}
T {large input capacitance behind the small
gate: spread over noise grows with it} 1150 -440 0 0 0.2 0.2 {}
T {PMOS 1.25 x NMOS: switching point
0.58 V at tt, equal 3 um fingers} 1120 -205 0 0 0.2 0.2 {}
T {matched load, 2.7 um2} 1380 -200 0 0 0.2 0.2 {}
T {mirror of rail A} 250 418 0 0 0.2 0.2 {}
T {mirror of rail A} 250 258 0 0 0.2 0.2 {}
T {mirror of rail A} 250 193 0 0 0.2 0.2 {}
T {mirror of rail A} 250 58 0 0 0.2 0.2 {}
T {mirror of rail A} 1150 428 0 0 0.2 0.2 {}
T {mirror of rail A} 1120 193 0 0 0.2 0.2 {}
T {matched load, 2.7 um2} 1380 188 0 0 0.2 0.2 {}
T {local select, static while
racing} 820 -70 0 0 0.2 0.2 {}
T {local select, static while
racing} 820 100 0 0 0.2 0.2 {}
T {rail A} -380 -420 0 0 0.3 0.3 {}
T {rail B} -380 380 0 0 0.3 0.3 {}
