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
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=STROBE dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=STP dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=STB dir=out}
B 5 117.5 37.5 122.5 42.5 {name=CLKS dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {STROBE} -96 -6 0 0 0.2 0.2 {layer=7}
T {STP} 96 -46 0 1 0.2 0.2 {layer=7}
T {STB} 96 -6 0 1 0.2 0.2 {layer=7}
T {CLKS} 96 34 0 1 0.2 0.2 {layer=7}
T {VDD} 0 -66 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 52 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 104 -86 0 0 0.2 0.2 {}
