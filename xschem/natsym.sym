v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist natsym"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 240 -120 240 -120 -20 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
T {vdd} -115 -6 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=inp dir=in}
T {inp} -115 34 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=inn dir=in}
T {inn} -115 54 0 0 0.15 0.15 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=outp dir=out}
T {outp} 115 -6 0 1 0.15 0.15 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
T {outn} 115 14 0 1 0.15 0.15 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=vcm dir=in}
T {vcm} -115 74 0 0 0.15 0.15 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=bias_en dir=in}
T {bias_en} -115 94 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=short dir=in}
T {short} -115 114 0 0 0.15 0.15 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=trim2 dir=in}
T {trim2} -115 134 0 0 0.15 0.15 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=trim1 dir=in}
T {trim1} -115 154 0 0 0.15 0.15 {}
L 4 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=trim0 dir=in}
T {trim0} -115 174 0 0 0.15 0.15 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=bias_good dir=out}
T {bias_good} 115 34 0 1 0.15 0.15 {}
L 4 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=front_en dir=in}
T {front_en} -115 194 0 0 0.15 0.15 {}
L 4 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=chop dir=in}
T {chop} -115 214 0 0 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
