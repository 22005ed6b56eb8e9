v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLK dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=SB dir=out}
B 5 117.5 17.5 122.5 22.5 {name=RB dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {CLK} -96 -46 0 0 0.2 0.2 {layer=7}
T {INP} -96 -6 0 0 0.2 0.2 {layer=7}
T {INN} -96 34 0 0 0.2 0.2 {layer=7}
T {SB} 96 -26 0 1 0.2 0.2 {layer=7}
T {RB} 96 14 0 1 0.2 0.2 {layer=7}
T {VDD} 0 -66 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 52 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 104 -86 0 0 0.2 0.2 {}
