v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -600 -160 -600 {lab=vdda}
N -200 600 -160 600 {lab=vssa}
N -200 -380 -30 -380 {lab=ra}
N -30 -420 -30 -380 {lab=ra}
N -30 -380 -30 -340 {lab=ra}
N 30 -420 30 -380 {lab=sa}
N 30 -380 30 -340 {lab=sa}
N 30 -380 460 -380 {lab=sa}
N 460 -380 720 -380 {lab=sa}
N 0 -300 0 0 {lab=en}
N 320 0 320 -290 {lab=enb}
N 320 -290 320 -480 {lab=enb}
N 320 -480 0 -480 {lab=enb}
N 0 -480 0 -460 {lab=enb}
N 320 -290 420 -290 {lab=enb}
N 460 -320 460 -380 {lab=sa}
N 460 -290 480 -290 {lab=vssa}
N 480 -290 480 -260 {lab=vssa}
N 480 -260 460 -260 {lab=vssa}
N 460 -260 460 -240 {lab=vssa}
N 720 -440 720 -380 {lab=sa}
N 720 -380 720 -320 {lab=sa}
N 760 -410 760 -380 {lab=q}
N 760 -380 760 -350 {lab=q}
N 760 -380 920 -380 {lab=q}
N 920 -410 920 -380 {lab=q}
N 760 -290 760 -260 {lab=na}
N 760 -260 760 -230 {lab=na}
N 760 -440 780 -440 {lab=vdda}
N 780 -440 780 -470 {lab=vdda}
N 780 -470 760 -470 {lab=vdda}
N 920 -440 900 -440 {lab=vdda}
N 900 -440 900 -470 {lab=vdda}
N 900 -470 920 -470 {lab=vdda}
N 760 -470 760 -520 {lab=vdda}
N 760 -520 840 -520 {lab=vdda}
N 840 -520 920 -520 {lab=vdda}
N 920 -520 920 -470 {lab=vdda}
N 760 -320 800 -320 {lab=vssa}
N 760 -200 740 -200 {lab=vssa}
N 740 -200 740 -170 {lab=vssa}
N 740 -170 760 -170 {lab=vssa}
N 760 -170 760 -150 {lab=vssa}
N -200 380 -30 380 {lab=rb}
N -30 420 -30 380 {lab=rb}
N -30 380 -30 340 {lab=rb}
N 30 420 30 380 {lab=sb}
N 30 380 30 340 {lab=sb}
N 30 380 460 380 {lab=sb}
N 460 380 720 380 {lab=sb}
N 0 300 0 0 {lab=en}
N 320 0 320 290 {lab=enb}
N 320 290 320 480 {lab=enb}
N 320 480 0 480 {lab=enb}
N 0 480 0 460 {lab=enb}
N 320 290 420 290 {lab=enb}
N 460 320 460 380 {lab=sb}
N 460 290 480 290 {lab=vssa}
N 480 290 480 260 {lab=vssa}
N 480 260 460 260 {lab=vssa}
N 460 260 460 240 {lab=vssa}
N 720 440 720 380 {lab=sb}
N 720 380 720 320 {lab=sb}
N 760 410 760 380 {lab=qb}
N 760 380 760 350 {lab=qb}
N 760 380 920 380 {lab=qb}
N 920 410 920 380 {lab=qb}
N 760 290 760 260 {lab=nb}
N 760 260 760 230 {lab=nb}
N 760 440 780 440 {lab=vdda}
N 780 440 780 470 {lab=vdda}
N 780 470 760 470 {lab=vdda}
N 920 440 900 440 {lab=vdda}
N 900 440 900 470 {lab=vdda}
N 900 470 920 470 {lab=vdda}
N 760 470 760 520 {lab=vdda}
N 760 520 840 520 {lab=vdda}
N 840 520 920 520 {lab=vdda}
N 920 520 920 470 {lab=vdda}
N 760 320 800 320 {lab=vssa}
N 760 200 740 200 {lab=vssa}
N 740 200 740 170 {lab=vssa}
N 740 170 760 170 {lab=vssa}
N 760 170 760 150 {lab=vssa}
N 920 -380 1020 -380 {lab=q}
N 1020 -380 1200 -380 {lab=q}
N 1020 -380 1020 200 {lab=q}
N 1020 200 1020 440 {lab=q}
N 1020 200 800 200 {lab=q}
N 1020 440 960 440 {lab=q}
N 920 380 1100 380 {lab=qb}
N 1100 380 1200 380 {lab=qb}
N 1100 380 1100 -200 {lab=qb}
N 1100 -200 1100 -440 {lab=qb}
N 1100 -200 800 -200 {lab=qb}
N 1100 -440 960 -440 {lab=qb}
N -200 0 0 0 {lab=en}
N 0 0 180 0 {lab=en}
N 180 -60 180 0 {lab=en}
N 180 0 180 60 {lab=en}
N 220 -30 220 0 {lab=enb}
N 220 0 220 30 {lab=enb}
N 220 0 320 0 {lab=enb}
N 220 -60 240 -60 {lab=vdda}
N 240 -60 240 -90 {lab=vdda}
N 240 -90 220 -90 {lab=vdda}
N 220 -90 220 -110 {lab=vdda}
N 220 60 240 60 {lab=vssa}
N 240 60 240 90 {lab=vssa}
N 240 90 220 90 {lab=vssa}
N 220 90 220 110 {lab=vssa}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=ra}
C {devices/ipin.sym} -200 380 0 0 {name=p2 lab=rb}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=en}
C {devices/opin.sym} 1200 -380 0 0 {name=p4 lab=q}
C {devices/opin.sym} 1200 380 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -200 -600 0 1 {name=p6 lab=vdda}
C {devices/iopin.sym} -200 600 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 3 0 {name=MTNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 3 1 {name=MTPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -290 0 0 {name=MPDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -440 0 0 {name=MPSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -440 0 1 {name=MPXA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -320 0 0 {name=MNSA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -200 0 1 {name=MNXA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 3 1 {name=MTNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 3 0 {name=MTPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 290 2 1 {name=MPDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 440 2 1 {name=MPSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 440 2 0 {name=MPXB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 320 2 1 {name=MNSB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 2 0 {name=MNXB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/vdd.sym} -160 -600 0 0 {name=l1 lab=vdda global=false}
C {devices/gnd.sym} -160 600 0 0 {name=l2 lab=vssa global=false}
C {devices/vdd.sym} 0 -420 2 0 {name=l3 lab=vdda global=false}
C {devices/gnd.sym} 0 -340 2 0 {name=l4 lab=vssa global=false}
C {devices/gnd.sym} 460 -240 0 0 {name=l5 lab=vssa global=false}
C {devices/lab_wire.sym} 460 -380 0 0 {name=l6 lab=sa}
C {devices/lab_wire.sym} 760 -260 0 0 {name=l7 lab=na}
C {devices/vdd.sym} 840 -520 0 0 {name=l8 lab=vdda global=false}
C {devices/gnd.sym} 800 -320 0 0 {name=l9 lab=vssa global=false}
C {devices/gnd.sym} 760 -150 0 0 {name=l10 lab=vssa global=false}
C {devices/vdd.sym} 0 420 0 0 {name=l11 lab=vdda global=false}
C {devices/gnd.sym} 0 340 0 0 {name=l12 lab=vssa global=false}
C {devices/gnd.sym} 460 240 2 0 {name=l13 lab=vssa global=false}
C {devices/lab_wire.sym} 460 380 0 0 {name=l14 lab=sb}
C {devices/lab_wire.sym} 760 260 0 0 {name=l15 lab=nb}
C {devices/vdd.sym} 840 520 2 0 {name=l16 lab=vdda global=false}
C {devices/gnd.sym} 800 320 2 0 {name=l17 lab=vssa global=false}
C {devices/gnd.sym} 760 150 2 0 {name=l18 lab=vssa global=false}
C {devices/lab_wire.sym} 320 0 0 0 {name=l19 lab=enb}
C {devices/vdd.sym} 220 -110 0 0 {name=l20 lab=vdda global=false}
C {devices/gnd.sym} 220 110 0 0 {name=l21 lab=vssa global=false}
T {equal to the NMOS, passes the
upper half of the edge} 45 -470 0 0 0.2 0.2 {}
T {wide: a sharp edge at the latch
input gives it a larger head start} 45 -325 0 0 0.2 0.2 {}
T {holds the input low while en
is low; only resets, so
minimum} 380 -230 0 0 0.2 0.2 {}
T {NAND input PMOS, on between queries;
only restores the output, so small} 540 -560 0 0 0.2 0.2 {}
T {cross-coupled PMOS, off between
queries; wide for regeneration at
ss_cold} 1000 -520 0 0 0.2 0.2 {}
T {sensing NMOS next to the output;
its drive sets the head start per
ps of skew} 860 -350 0 0 0.2 0.2 {}
T {cross-coupled NMOS at the bottom,
so regeneration is not degenerated} 820 -150 0 0 0.2 0.2 {}
T {equal to the NMOS, passes the
upper half of the edge} 45 446 0 0 0.2 0.2 {}
T {wide: a sharp edge at the latch
input gives it a larger head start} 45 301 0 0 0.2 0.2 {}
T {holds the input low while en
is low; only resets, so
minimum} 380 206 0 0 0.2 0.2 {}
T {NAND input PMOS, on between queries;
only restores the output, so small} 540 536 0 0 0.2 0.2 {}
T {cross-coupled PMOS, off between
queries; wide for regeneration at
ss_cold} 1000 496 0 0 0.2 0.2 {}
T {sensing NMOS next to the output;
its drive sets the head start per
ps of skew} 860 326 0 0 0.2 0.2 {}
T {cross-coupled NMOS at the bottom,
so regeneration is not degenerated} 820 126 0 0 0.2 0.2 {}
T {en settles a clock
before the race, so
small} 260 -100 0 0 0.2 0.2 {}
T {en settles a clock
before the race, so
small} 260 80 0 0 0.2 0.2 {}
T {en inverter, shared by both rails} 140 -190 0 0 0.3 0.3 {}
T {rail A} -180 -440 0 0 0.3 0.3 {}
T {rail B} -180 400 0 0 0.3 0.3 {}
