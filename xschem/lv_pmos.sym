v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=1"
template="name=M1
l=1u
w=1u
ng=1
as=0.29p
ad=0.29p
ps=2.58u
pd=2.58u
model=sg13_lv_pmos
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 2.5 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
P 4 4 7.5 -17.5 12.5 -20 12.5 -15 7.5 -17.5 {fill=true}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {w=@w l=@l} 25 -10 0 0 0.15 0.15 {}
