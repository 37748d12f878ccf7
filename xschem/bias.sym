v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 560 -120 560 -120 -20 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
T {vdd} -115 -6 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=bias_en dir=in}
T {bias_en} -115 34 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=short dir=in}
T {short} -115 54 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=trim2 dir=in}
T {trim2} -115 74 0 0 0.15 0.15 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=trim1 dir=in}
T {trim1} -115 94 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=trim0 dir=in}
T {trim0} -115 114 0 0 0.15 0.15 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=bias_good dir=out}
T {bias_good} 115 -6 0 1 0.15 0.15 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=vbp_1u26 dir=out}
T {vbp_1u26} 115 14 0 1 0.15 0.15 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=vbn_1u26 dir=out}
T {vbn_1u26} 115 34 0 1 0.15 0.15 {}
L 4 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=vbp_2u33 dir=out}
T {vbp_2u33} 115 54 0 1 0.15 0.15 {}
L 4 120 80 140 80 {}
B 5 137.5 77.5 142.5 82.5 {name=vbn_2u33 dir=out}
T {vbn_2u33} 115 74 0 1 0.15 0.15 {}
L 4 120 100 140 100 {}
B 5 137.5 97.5 142.5 102.5 {name=vbp_0u96 dir=out}
T {vbp_0u96} 115 94 0 1 0.15 0.15 {}
L 4 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=vbn_0u96 dir=out}
T {vbn_0u96} 115 114 0 1 0.15 0.15 {}
L 4 120 140 140 140 {}
B 5 137.5 137.5 142.5 142.5 {name=shorten dir=out}
T {shorten} 115 134 0 1 0.15 0.15 {}
L 4 120 160 140 160 {}
B 5 137.5 157.5 142.5 162.5 {name=precharge dir=out}
T {precharge} 115 154 0 1 0.15 0.15 {}
L 4 120 180 140 180 {}
B 5 137.5 177.5 142.5 182.5 {name=tr0 dir=out}
T {tr0} 115 174 0 1 0.15 0.15 {}
L 4 120 200 140 200 {}
B 5 137.5 197.5 142.5 202.5 {name=tr0b dir=out}
T {tr0b} 115 194 0 1 0.15 0.15 {}
L 4 120 220 140 220 {}
B 5 137.5 217.5 142.5 222.5 {name=tr1 dir=out}
T {tr1} 115 214 0 1 0.15 0.15 {}
L 4 120 240 140 240 {}
B 5 137.5 237.5 142.5 242.5 {name=tr1b dir=out}
T {tr1b} 115 234 0 1 0.15 0.15 {}
L 4 120 260 140 260 {}
B 5 137.5 257.5 142.5 262.5 {name=tr2 dir=out}
T {tr2} 115 254 0 1 0.15 0.15 {}
L 4 120 280 140 280 {}
B 5 137.5 277.5 142.5 282.5 {name=tr2b dir=out}
T {tr2b} 115 274 0 1 0.15 0.15 {}
L 4 120 300 140 300 {}
B 5 137.5 297.5 142.5 302.5 {name=front_en dir=in}
T {front_en} 115 294 0 1 0.15 0.15 {}
L 4 120 320 140 320 {}
B 5 137.5 317.5 142.5 322.5 {name=chop dir=in}
T {chop} 115 314 0 1 0.15 0.15 {}
L 4 120 340 140 340 {}
B 5 137.5 337.5 142.5 342.5 {name=vbp_front dir=out}
T {vbp_front} 115 334 0 1 0.15 0.15 {}
L 4 120 360 140 360 {}
B 5 137.5 357.5 142.5 362.5 {name=vbn_front dir=out}
T {vbn_front} 115 354 0 1 0.15 0.15 {}
L 4 120 380 140 380 {}
B 5 137.5 377.5 142.5 382.5 {name=cha dir=out}
T {cha} 115 374 0 1 0.15 0.15 {}
L 4 120 400 140 400 {}
B 5 137.5 397.5 142.5 402.5 {name=chab dir=out}
T {chab} 115 394 0 1 0.15 0.15 {}
L 4 120 420 140 420 {}
B 5 137.5 417.5 142.5 422.5 {name=chb dir=out}
T {chb} 115 414 0 1 0.15 0.15 {}
L 4 120 440 140 440 {}
B 5 137.5 437.5 142.5 442.5 {name=chbb dir=out}
T {chbb} 115 434 0 1 0.15 0.15 {}
L 4 120 460 140 460 {}
B 5 137.5 457.5 142.5 462.5 {name=byp dir=out}
T {byp} 115 454 0 1 0.15 0.15 {}
L 4 120 480 140 480 {}
B 5 137.5 477.5 142.5 482.5 {name=bypb dir=out}
T {bypb} 115 474 0 1 0.15 0.15 {}
L 4 120 500 140 500 {}
B 5 137.5 497.5 142.5 502.5 {name=fonb dir=out}
T {fonb} 115 494 0 1 0.15 0.15 {}
L 4 120 520 140 520 {}
B 5 137.5 517.5 142.5 522.5 {name=hold dir=out}
T {hold} 115 514 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
