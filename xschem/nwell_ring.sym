v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VNW dir=inout}
T {VNW} 0 -26 0 0 0.2 0.2 {layer=7}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 64 -46 0 0 0.2 0.2 {}
