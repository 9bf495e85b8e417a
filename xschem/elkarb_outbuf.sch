v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 40 -300 {lab=vdda}
N 0 300 40 300 {lab=vssa}
N 0 -120 180 -120 {lab=q}
N 180 -170 180 -120 {lab=q}
N 180 -120 180 -70 {lab=q}
N 220 -140 220 -120 {lab=resp}
N 220 -120 220 -100 {lab=resp}
N 220 -120 480 -120 {lab=resp}
N 220 -170 240 -170 {lab=vdda}
N 240 -170 240 -200 {lab=vdda}
N 240 -200 220 -200 {lab=vdda}
N 220 -200 220 -230 {lab=vdda}
N 220 -70 240 -70 {lab=vssa}
N 240 -70 240 -40 {lab=vssa}
N 240 -40 220 -40 {lab=vssa}
N 220 -40 220 0 {lab=vssa}
N 0 120 180 120 {lab=qb}
N 180 170 180 120 {lab=qb}
N 180 120 180 70 {lab=qb}
N 220 140 220 120 {lab=resp_n}
N 220 120 220 100 {lab=resp_n}
N 220 120 480 120 {lab=resp_n}
N 220 170 240 170 {lab=vdda}
N 240 170 240 200 {lab=vdda}
N 240 200 220 200 {lab=vdda}
N 220 200 220 230 {lab=vdda}
N 220 70 240 70 {lab=vssa}
N 240 70 240 40 {lab=vssa}
N 240 40 220 40 {lab=vssa}
N 220 40 220 0 {lab=vssa}
N 220 0 300 0 {lab=vssa}
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=q}
C {devices/ipin.sym} 0 120 0 0 {name=p2 lab=qb}
C {devices/opin.sym} 480 -120 0 0 {name=p3 lab=resp}
C {devices/opin.sym} 480 120 0 0 {name=p4 lab=resp_n}
C {devices/iopin.sym} 0 -300 0 1 {name=p5 lab=vdda}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -70 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 170 2 1 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 70 2 1 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/vdd.sym} 40 -300 0 0 {name=l1 lab=vdda global=false}
C {devices/gnd.sym} 40 300 0 0 {name=l2 lab=vssa global=false}
C {devices/vdd.sym} 220 -230 0 0 {name=l3 lab=vdda global=false}
C {devices/vdd.sym} 220 230 2 0 {name=l4 lab=vdda global=false}
C {devices/gnd.sym} 300 0 0 0 {name=l5 lab=vssa global=false}
T {drives the pin and wire; twice the
NMOS for equal edges} 300 -215 0 0 0.2 0.2 {}
T {same size on q and qb so the latch
sees equal loads} 300 -80 0 0 0.2 0.2 {}
T {drives the pin and wire; twice the
NMOS for equal edges} 300 191 0 0 0.2 0.2 {}
T {same size on q and qb so the latch
sees equal loads} 300 56 0 0 0.2 0.2 {}
T {rail A} 20 -200 0 0 0.3 0.3 {}
T {rail B} 20 170 0 0 0.3 0.3 {}
