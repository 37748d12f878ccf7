v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname rscale=@rscale iscale=@iscale"
template="name=xcore rscale=1 iscale=1 lseg=55.6e-6 lfix=11.45e-6"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 300 -80 300 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
T {inp} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
T {inn} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=out}
T {outp} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=out}
T {outn} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=in}
T {vcm} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbp dir=in}
T {vbp} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbn dir=in}
T {vbn} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=tr0 dir=in}
T {tr0} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=tr0b dir=in}
T {tr0b} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=tr1 dir=in}
T {tr1} -75 174 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=tr1b dir=in}
T {tr1b} -75 194 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=tr2 dir=in}
T {tr2} -75 214 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=tr2b dir=in}
T {tr2b} -75 234 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=vdd dir=inout}
T {vdd} -75 254 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vss dir=inout}
T {vss} -75 274 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
