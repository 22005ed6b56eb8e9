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
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 60 0 40 {}
L 4 40 60 40 40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=REF dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=OUT dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {REF} -20 -36 0 0 0.2 0.2 {layer=7}
T {OUT} 20 -36 0 1 0.2 0.2 {layer=7}
T {G} -56 -6 0 0 0.2 0.2 {layer=7}
T {S} 0 22 0 0 0.2 0.2 {layer=7}
T {VSS} 40 22 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 64 -56 0 0 0.2 0.2 {}
