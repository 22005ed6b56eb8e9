v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 4 -100 0 -80 0 {}
L 4 0 30 0 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CS dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {CS} -76 -6 0 0 0.2 0.2 {layer=7}
T {VSS} 0 12 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 84 -46 0 0 0.2 0.2 {}
