v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 0 -100 0 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 40 90 40 110 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=ENB dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ENI dir=out}
B 5 117.5 17.5 122.5 22.5 {name=RD dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=BG dir=out}
B 5 37.5 107.5 42.5 112.5 {name=MS dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {EN} -96 -6 0 0 0.2 0.2 {layer=7}
T {ENB} 96 -66 0 1 0.2 0.2 {layer=7}
T {ENI} 96 -26 0 1 0.2 0.2 {layer=7}
T {RD} 96 14 0 1 0.2 0.2 {layer=7}
T {BG} 96 54 0 1 0.2 0.2 {layer=7}
T {VDD} 0 -86 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 72 0 0 0.2 0.2 {layer=7 hcenter=true}
T {MS} 40 72 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 104 -106 0 0 0.2 0.2 {}
