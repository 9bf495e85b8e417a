v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -360 0 0 {name=p1 lab=q}
C {devices/ipin.sym} 0 -320 0 0 {name=p2 lab=qb}
C {devices/opin.sym} 0 -280 0 0 {name=p3 lab=resp}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=resp_n}
C {devices/iopin.sym} 0 -200 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 0 -160 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} -380 30 0 0 {name=l8 lab=resp}
C {devices/lab_pin.sym} -420 0 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} -380 0 0 0 {name=l10 lab=vdda}
T {drives the pin and wire; twice the NMOS for equal edges} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -380 90 0 0 {name=l11 lab=resp}
C {devices/lab_pin.sym} -380 150 0 0 {name=l12 lab=vssa}
C {devices/lab_pin.sym} -420 120 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} -380 120 0 0 {name=l14 lab=vssa}
T {same size on q and qb so the latch sees equal loads} -340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 lab=resp_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=vdda}
T {drives the pin and wire; twice the NMOS for equal edges} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 420 90 0 0 {name=l19 lab=resp_n}
C {devices/lab_pin.sym} 420 150 0 0 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 420 120 0 0 {name=l22 lab=vssa}
T {same size on q and qb so the latch sees equal loads} 460 100 0 0 0.2 0.2 {}
