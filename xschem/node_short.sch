v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shorten high: no differential charge on the pair in power-down} 0 -220 0 0 0.25 0.25 {}
T {precharge high: both halves held at vcm while the cells start} 0 -190 0 0 0.25 0.25 {}
C {lv_nmos.sym} 100 0 0 0 {name=Mshort w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u model=sg13_lv_nmos spiceprefix=X}
T {W/L 0.5/0.5: off at Vgs -0.38 V leaks far below 1 nS, on well below 100 kOhm} 140 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=shorten}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {lv_nmos.sym} 100 200 0 0 {name=Mpre_a w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u model=sg13_lv_nmos spiceprefix=X}
T {W/L 0.5/0.5: tens of kOhm against 40 pF, same device as the short} 140 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l5 lab=a}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=precharge}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 120 200 0 0 {name=l8 lab=vss}
C {lv_nmos.sym} 100 400 0 0 {name=Mpre_b w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u model=sg13_lv_nmos spiceprefix=X}
T {mirror of XMpre_a on the other half} 140 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 370 0 0 {name=l9 lab=b}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=precharge}
C {lab_pin.sym} 120 430 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 120 400 0 0 {name=l12 lab=vss}
C {iopin.sym} -200 -30 0 0 {name=p1 lab=a}
C {iopin.sym} -200 0 0 0 {name=p2 lab=b}
C {iopin.sym} -200 30 0 0 {name=p3 lab=vcm}
C {ipin.sym} -200 60 0 0 {name=p4 lab=shorten}
C {ipin.sym} -200 90 0 0 {name=p5 lab=precharge}
C {iopin.sym} -200 120 0 0 {name=p6 lab=vss}
