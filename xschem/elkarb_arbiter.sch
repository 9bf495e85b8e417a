v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -360 0 0 {name=p1 lab=ra}
C {devices/ipin.sym} 0 -320 0 0 {name=p2 lab=rb}
C {devices/ipin.sym} 0 -280 0 0 {name=p3 lab=en}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=q}
C {devices/opin.sym} 0 -200 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} 0 -160 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=vssa}
T {en inverter, shared by both rails} -100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l9 lab=enb}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l11 lab=vdda}
T {en settles a clock before the race, so small} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l13 lab=vssa}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l15 lab=vssa}
T {en settles a clock before the race, so small} 60 -360 0 0 0.2 0.2 {}
T {rail A} -700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -80 0 0 {name=MTNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} -580 -110 0 0 {name=l16 lab=ra}
C {devices/lab_pin.sym} -580 -50 0 0 {name=l17 lab=sa}
C {devices/lab_pin.sym} -620 -80 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} -580 -80 0 0 {name=l19 lab=vssa}
T {wide: a sharp edge at the latch input gives it a larger head start} -540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 40 0 0 {name=MTPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} -580 10 0 0 {name=l20 lab=ra}
C {devices/lab_pin.sym} -580 70 0 0 {name=l21 lab=sa}
C {devices/lab_pin.sym} -620 40 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} -580 40 0 0 {name=l23 lab=vdda}
T {equal to the NMOS, passes the upper half of the edge} -540 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=MPDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -580 130 0 0 {name=l24 lab=sa}
C {devices/lab_pin.sym} -580 190 0 0 {name=l25 lab=vssa}
C {devices/lab_pin.sym} -620 160 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} -580 160 0 0 {name=l27 lab=vssa}
T {holds the input low while en is low; only resets, so minimum} -540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MPSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -580 270 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} -580 330 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} -620 300 0 0 {name=l30 lab=sa}
C {devices/lab_pin.sym} -580 300 0 0 {name=l31 lab=vdda}
T {NAND input PMOS, on between queries; only restores the output, so small} -540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 420 0 0 {name=MPXA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} -580 390 0 0 {name=l32 lab=vdda}
C {devices/lab_pin.sym} -580 450 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} -620 420 0 0 {name=l34 lab=qb}
C {devices/lab_pin.sym} -580 420 0 0 {name=l35 lab=vdda}
T {cross-coupled PMOS, off between queries; wide for regeneration at ss_cold} -540 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 540 0 0 {name=MNSA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} -580 510 0 0 {name=l36 lab=q}
C {devices/lab_pin.sym} -580 570 0 0 {name=l37 lab=na}
C {devices/lab_pin.sym} -620 540 0 0 {name=l38 lab=sa}
C {devices/lab_pin.sym} -580 540 0 0 {name=l39 lab=vssa}
T {sensing NMOS next to the output; its drive sets the head start per ps of skew} -540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 660 0 0 {name=MNXA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} -580 630 0 0 {name=l40 lab=na}
C {devices/lab_pin.sym} -580 690 0 0 {name=l41 lab=vssa}
C {devices/lab_pin.sym} -620 660 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} -580 660 0 0 {name=l43 lab=vssa}
T {cross-coupled NMOS at the bottom, so regeneration is not degenerated} -540 640 0 0 0.2 0.2 {}
T {rail B} 500 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MTNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l44 lab=rb}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l45 lab=sb}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l47 lab=vssa}
T {wide: a sharp edge at the latch input gives it a larger head start} 660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=MTPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 620 10 0 0 {name=l48 lab=rb}
C {devices/lab_pin.sym} 620 70 0 0 {name=l49 lab=sb}
C {devices/lab_pin.sym} 580 40 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 620 40 0 0 {name=l51 lab=vdda}
T {equal to the NMOS, passes the upper half of the edge} 660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MPDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 130 0 0 {name=l52 lab=sb}
C {devices/lab_pin.sym} 620 190 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 580 160 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 620 160 0 0 {name=l55 lab=vssa}
T {holds the input low while en is low; only resets, so minimum} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} 620 330 0 0 {name=l57 lab=qb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=sb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l59 lab=vdda}
T {NAND input PMOS, on between queries; only restores the output, so small} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=MPXB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 620 390 0 0 {name=l60 lab=vdda}
C {devices/lab_pin.sym} 620 450 0 0 {name=l61 lab=qb}
C {devices/lab_pin.sym} 580 420 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 620 420 0 0 {name=l63 lab=vdda}
T {cross-coupled PMOS, off between queries; wide for regeneration at ss_cold} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MNSB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 620 510 0 0 {name=l64 lab=qb}
C {devices/lab_pin.sym} 620 570 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 580 540 0 0 {name=l66 lab=sb}
C {devices/lab_pin.sym} 620 540 0 0 {name=l67 lab=vssa}
T {sensing NMOS next to the output; its drive sets the head start per ps of skew} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNXB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 620 630 0 0 {name=l68 lab=nb}
C {devices/lab_pin.sym} 620 690 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 580 660 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 620 660 0 0 {name=l71 lab=vssa}
T {cross-coupled NMOS at the bottom, so regeneration is not degenerated} 660 640 0 0 0.2 0.2 {}
