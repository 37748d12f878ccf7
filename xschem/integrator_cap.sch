v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 units of 40.8u x 40.8u: 2.50 pF each, 40.05 pF per half} 0 -160 0 0 0.3 0.3 {}
T {units stay separate instances so that the drawn array can interleave them} 0 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lt0 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 30 0 0 {name=lb0 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=lt1 sig_type=std_logic lab=node}
C {lab_pin.sym} 120 30 0 0 {name=lb1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=lt2 sig_type=std_logic lab=node}
C {lab_pin.sym} 240 30 0 0 {name=lb2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=lt3 sig_type=std_logic lab=node}
C {lab_pin.sym} 360 30 0 0 {name=lb3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C5 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=lt4 sig_type=std_logic lab=node}
C {lab_pin.sym} 480 30 0 0 {name=lb4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C6 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lt5 sig_type=std_logic lab=node}
C {lab_pin.sym} 600 30 0 0 {name=lb5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C7 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lt6 sig_type=std_logic lab=node}
C {lab_pin.sym} 720 30 0 0 {name=lb6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C8 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=lt7 sig_type=std_logic lab=node}
C {lab_pin.sym} 840 30 0 0 {name=lb7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C9 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lt8 sig_type=std_logic lab=node}
C {lab_pin.sym} 960 30 0 0 {name=lb8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C10 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=lt9 sig_type=std_logic lab=node}
C {lab_pin.sym} 1080 30 0 0 {name=lb9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C11 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lt10 sig_type=std_logic lab=node}
C {lab_pin.sym} 1200 30 0 0 {name=lb10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C12 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=lt11 sig_type=std_logic lab=node}
C {lab_pin.sym} 1320 30 0 0 {name=lb11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C13 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=lt12 sig_type=std_logic lab=node}
C {lab_pin.sym} 1440 30 0 0 {name=lb12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C14 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=lt13 sig_type=std_logic lab=node}
C {lab_pin.sym} 1560 30 0 0 {name=lb13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C15 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=lt14 sig_type=std_logic lab=node}
C {lab_pin.sym} 1680 30 0 0 {name=lb14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C16 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=lt15 sig_type=std_logic lab=node}
C {lab_pin.sym} 1800 30 0 0 {name=lb15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cwire model=cparasitic C=60f spiceprefix=X}
T {array wiring estimate} 2030 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=lw1 sig_type=std_logic lab=node}
C {lab_pin.sym} 2000 30 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -30 0 0 {name=p1 lab=node}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
