v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {natsym.sym} 0 0 0 0 {name=xfilter}
C {iopin.sym} -140 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 20 0 1 {name=p2 lab=vss}
C {ipin.sym} -140 40 0 1 {name=p3 lab=inp}
C {ipin.sym} -140 60 0 1 {name=p4 lab=inn}
C {ipin.sym} -140 80 0 1 {name=p5 lab=vcm}
C {ipin.sym} -140 100 0 1 {name=p6 lab=bias_en}
C {ipin.sym} -140 120 0 1 {name=p7 lab=short}
C {ipin.sym} -140 140 0 1 {name=p8 lab=trim2}
C {ipin.sym} -140 160 0 1 {name=p9 lab=trim1}
C {ipin.sym} -140 180 0 1 {name=p10 lab=trim0}
C {ipin.sym} -140 200 0 1 {name=p11 lab=front_en}
C {ipin.sym} -140 220 0 1 {name=p12 lab=chop}
C {opin.sym} 140 0 0 0 {name=p13 lab=outp}
C {opin.sym} 140 20 0 0 {name=p14 lab=outn}
C {opin.sym} 140 40 0 0 {name=p15 lab=bias_good}
