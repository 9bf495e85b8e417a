v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -840 -360 -840 {lab=vdda}
N -400 840 -360 840 {lab=vssa}
N 170 -440 170 -400 {lab=ia}
N 170 -400 170 -360 {lab=ia}
N 230 -440 230 -400 {lab=ya}
N 230 -400 230 -360 {lab=ya}
N 170 -200 170 -160 {lab=ib}
N 170 -160 170 -120 {lab=ib}
N 230 -200 230 -160 {lab=ya}
N 230 -160 230 -120 {lab=ya}
N 230 -400 560 -400 {lab=ya}
N 230 -160 560 -160 {lab=ya}
N 560 -400 560 -320 {lab=ya}
N 560 -320 560 -160 {lab=ya}
N 560 -320 1040 -320 {lab=ya}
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
N 170 440 170 400 {lab=ib}
N 170 400 170 360 {lab=ib}
N 230 440 230 400 {lab=yb}
N 230 400 230 360 {lab=yb}
N 170 200 170 160 {lab=ia}
N 170 160 170 120 {lab=ia}
N 230 200 230 160 {lab=yb}
N 230 160 230 120 {lab=yb}
N 230 400 560 400 {lab=yb}
N 230 160 560 160 {lab=yb}
N 560 400 560 320 {lab=yb}
N 560 320 560 160 {lab=yb}
N 560 320 1040 320 {lab=yb}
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
N 1080 0 1360 0 {lab=vssa}
N 1360 0 1440 0 {lab=vssa}
N -400 -400 -240 -400 {lab=ia}
N -240 -400 170 -400 {lab=ia}
N -240 -400 -240 160 {lab=ia}
N -240 160 170 160 {lab=ia}
N -400 400 -160 400 {lab=ib}
N -160 400 170 400 {lab=ib}
N -160 400 -160 -160 {lab=ib}
N -160 -160 170 -160 {lab=ib}
N -400 0 -320 0 {lab=c}
N -320 -660 -320 0 {lab=c}
N -320 0 -320 660 {lab=c}
N -180 -720 -180 -660 {lab=c}
N -180 -660 -180 -600 {lab=c}
N -140 -690 -140 -660 {lab=cb_a}
N -140 -660 -140 -630 {lab=cb_a}
N -140 -720 -120 -720 {lab=vdda}
N -120 -720 -120 -750 {lab=vdda}
N -120 -750 -140 -750 {lab=vdda}
N -140 -750 -140 -770 {lab=vdda}
N -140 -600 -120 -600 {lab=vssa}
N -120 -600 -120 -570 {lab=vssa}
N -120 -570 -140 -570 {lab=vssa}
N -140 -570 -140 -550 {lab=vssa}
N -40 -720 -40 -660 {lab=cb_a}
N -40 -660 -40 -600 {lab=cb_a}
N 0 -690 0 -660 {lab=c_a}
N 0 -660 0 -630 {lab=c_a}
N 0 -720 20 -720 {lab=vdda}
N 20 -720 20 -750 {lab=vdda}
N 20 -750 0 -750 {lab=vdda}
N 0 -750 0 -770 {lab=vdda}
N 0 -600 20 -600 {lab=vssa}
N 20 -600 20 -570 {lab=vssa}
N 20 -570 0 -570 {lab=vssa}
N 0 -570 0 -550 {lab=vssa}
N -320 -660 -180 -660 {lab=c}
N -140 -660 -80 -660 {lab=cb_a}
N -80 -660 -40 -660 {lab=cb_a}
N -80 -660 -80 -500 {lab=cb_a}
N -80 -500 100 -500 {lab=cb_a}
N 0 -660 120 -660 {lab=c_a}
N -180 720 -180 660 {lab=c}
N -180 660 -180 600 {lab=c}
N -140 690 -140 660 {lab=cb_b}
N -140 660 -140 630 {lab=cb_b}
N -140 720 -120 720 {lab=vdda}
N -120 720 -120 750 {lab=vdda}
N -120 750 -140 750 {lab=vdda}
N -140 750 -140 770 {lab=vdda}
N -140 600 -120 600 {lab=vssa}
N -120 600 -120 570 {lab=vssa}
N -120 570 -140 570 {lab=vssa}
N -140 570 -140 550 {lab=vssa}
N -40 720 -40 660 {lab=cb_b}
N -40 660 -40 600 {lab=cb_b}
N 0 690 0 660 {lab=c_b}
N 0 660 0 630 {lab=c_b}
N 0 720 20 720 {lab=vdda}
N 20 720 20 750 {lab=vdda}
N 20 750 0 750 {lab=vdda}
N 0 750 0 770 {lab=vdda}
N 0 600 20 600 {lab=vssa}
N 20 600 20 570 {lab=vssa}
N 20 570 0 570 {lab=vssa}
N 0 570 0 550 {lab=vssa}
N -320 660 -180 660 {lab=c}
N -140 660 -80 660 {lab=cb_b}
N -80 660 -40 660 {lab=cb_b}
N -80 660 -80 500 {lab=cb_b}
N -80 500 60 500 {lab=cb_b}
N 0 660 80 660 {lab=c_b}
N 120 -660 120 -520 {lab=c_a}
N 120 -520 120 40 {lab=c_a}
N 120 -520 200 -520 {lab=c_a}
N 200 -520 200 -480 {lab=c_a}
N 120 40 200 40 {lab=c_a}
N 200 40 200 80 {lab=c_a}
N 100 -500 100 -300 {lab=cb_a}
N 100 -300 100 260 {lab=cb_a}
N 100 -300 200 -300 {lab=cb_a}
N 200 -300 200 -320 {lab=cb_a}
N 100 260 200 260 {lab=cb_a}
N 200 260 200 240 {lab=cb_a}
N 80 660 80 520 {lab=c_b}
N 80 520 80 -40 {lab=c_b}
N 80 520 200 520 {lab=c_b}
N 200 520 200 480 {lab=c_b}
N 80 -40 200 -40 {lab=c_b}
N 200 -40 200 -80 {lab=c_b}
N 60 500 60 300 {lab=cb_b}
N 60 300 60 -260 {lab=cb_b}
N 60 300 200 300 {lab=cb_b}
N 200 300 200 320 {lab=cb_b}
N 60 -260 200 -260 {lab=cb_b}
N 200 -260 200 -240 {lab=cb_b}
C {devices/ipin.sym} -400 -400 0 0 {name=pia lab=ia}
C {devices/ipin.sym} -400 400 0 0 {name=pib lab=ib}
C {devices/ipin.sym} -400 0 0 0 {name=pc lab=c}
C {devices/opin.sym} 1500 -320 0 0 {name=poa lab=oa}
C {devices/opin.sym} 1500 320 0 0 {name=pob lab=ob}
C {devices/iopin.sym} -400 -840 0 1 {name=pvdda lab=vdda}
C {devices/iopin.sym} -400 840 0 1 {name=pvssa lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 3 1 {name=MSAP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -340 1 1 {name=MSAN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 3 1 {name=MXAP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 1 1 {name=MXAN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/vdd.sym} 200 -440 2 0 {name=l1 lab=vdda global=false}
C {devices/gnd.sym} 200 -360 2 0 {name=l2 lab=vssa global=false}
C {devices/vdd.sym} 200 -200 2 0 {name=l3 lab=vdda global=false}
C {devices/gnd.sym} 200 -120 2 0 {name=l4 lab=vssa global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 3 0 {name=MSBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 1 0 {name=MSBN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 3 0 {name=MXBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 1 0 {name=MXBN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/vdd.sym} 200 440 0 0 {name=l5 lab=vdda global=false}
C {devices/gnd.sym} 200 360 0 0 {name=l6 lab=vssa global=false}
C {devices/vdd.sym} 200 200 0 0 {name=l7 lab=vdda global=false}
C {devices/gnd.sym} 200 120 0 0 {name=l8 lab=vssa global=false}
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
C {devices/vdd.sym} 1080 -460 0 0 {name=l9 lab=vdda global=false}
C {devices/vdd.sym} 1080 460 2 0 {name=l10 lab=vdda global=false}
C {devices/gnd.sym} 1440 0 0 0 {name=l11 lab=vssa global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -720 0 0 {name=MCA1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MCA1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/vdd.sym} -140 -770 0 0 {name=l12 lab=vdda global=false}
C {devices/gnd.sym} -140 -550 0 0 {name=l13 lab=vssa global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -720 0 0 {name=MCA2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -600 0 0 {name=MCA2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/vdd.sym} 0 -770 0 0 {name=l14 lab=vdda global=false}
C {devices/gnd.sym} 0 -550 0 0 {name=l15 lab=vssa global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 720 2 1 {name=MCB1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 600 2 1 {name=MCB1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/vdd.sym} -140 770 2 0 {name=l16 lab=vdda global=false}
C {devices/gnd.sym} -140 550 2 0 {name=l17 lab=vssa global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 720 2 1 {name=MCB2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 600 2 1 {name=MCB2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/vdd.sym} 0 770 2 0 {name=l18 lab=vdda global=false}
C {devices/gnd.sym} 0 550 2 0 {name=l19 lab=vssa global=false}
C {devices/vdd.sym} -360 -840 0 0 {name=l20 lab=vdda global=false}
C {devices/gnd.sym} -360 840 0 0 {name=l21 lab=vssa global=false}
C {devices/lab_wire.sym} 560 -320 0 0 {name=l22 lab=ya}
C {devices/lab_wire.sym} 560 320 0 0 {name=l23 lab=yb}
C {devices/lab_wire.sym} -80 -500 0 0 {name=l24 lab=cb_a}
C {devices/lab_wire.sym} 120 -660 0 0 {name=l25 lab=c_a}
C {devices/lab_wire.sym} -80 500 0 0 {name=l26 lab=cb_b}
C {devices/lab_wire.sym} 80 660 0 0 {name=l27 lab=c_b}
T {equal to the NMOS half for both edges} 250 -510 0 0 0.2 0.2 {}
T {small pass gate sets the rail delay, so its
mismatch dominates} 250 -350 0 0 0.2 0.2 {}
T {same as the straight gate} 250 -265 0 0 0.2 0.2 {}
T {same as the straight gate, so both paths
match} 250 -110 0 0 0.2 0.2 {}
T {large input capacitance behind the small
gate: spread over noise grows with it} 1150 -440 0 0 0.2 0.2 {}
T {PMOS 1.25 x NMOS: switching point
0.58 V at tt, equal 3 um fingers} 1120 -205 0 0 0.2 0.2 {}
T {matched load, 2.7 um2} 1380 -200 0 0 0.2 0.2 {}
T {mirror of rail A} 250 490 0 0 0.2 0.2 {}
T {mirror of rail A} 250 330 0 0 0.2 0.2 {}
T {mirror of rail A} 250 250 0 0 0.2 0.2 {}
T {mirror of rail A} 250 90 0 0 0.2 0.2 {}
T {mirror of rail A} 1150 428 0 0 0.2 0.2 {}
T {mirror of rail A} 1120 193 0 0 0.2 0.2 {}
T {matched load, 2.7 um2} 1380 188 0 0 0.2 0.2 {}
T {select buffer of the gates on ia, both
inverters N1.5/P3: keeps a passing edge's
kick off the race with margin at ss_cold} 150 -760 0 0 0.2 0.2 {}
T {mirror of rail A} 150 720 0 0 0.2 0.2 {}
T {rail A} -380 -460 0 0 0.3 0.3 {}
T {rail B} -380 420 0 0 0.3 0.3 {}
