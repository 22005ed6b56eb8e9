v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RB dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=Q dir=out}
B 5 117.5 17.5 122.5 22.5 {name=QB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {SB} -96 -26 0 0 0.2 0.2 {layer=7}
T {RB} -96 14 0 0 0.2 0.2 {layer=7}
T {Q} 96 -26 0 1 0.2 0.2 {layer=7}
T {QB} 96 14 0 1 0.2 0.2 {layer=7}
T {VDD} 0 -46 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 32 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 104 -66 0 0 0.2 0.2 {}
