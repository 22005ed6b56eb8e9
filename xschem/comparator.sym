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
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=STROBE dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
T {VDD} 0 -86 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 72 0 0 0.2 0.2 {layer=7 hcenter=true}
T {INP} -96 -66 0 0 0.2 0.2 {layer=7}
T {INN} -96 -26 0 0 0.2 0.2 {layer=7}
T {EN} -96 14 0 0 0.2 0.2 {layer=7}
T {STROBE} -96 54 0 0 0.2 0.2 {layer=7}
T {OUTP} 96 -26 0 1 0.2 0.2 {layer=7}
T {OUTN} 96 14 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 104 -106 0 0 0.2 0.2 {}
