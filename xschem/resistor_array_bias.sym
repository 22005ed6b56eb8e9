v {xschem version=3.4.7 file_version=1.2}
# Written by xschem/variants.py from the Python primitive. Do not edit by hand.
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 60 0 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=A2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A1} -56 -26 0 0 0.2 0.2 {layer=7}
T {A2} -56 14 0 0 0.2 0.2 {layer=7}
T {VSS} 0 22 0 0 0.2 0.2 {layer=7}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 64 -56 0 0 0.2 0.2 {}
