v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The guard ring is one conductor, so LVS sees the VNW net alone.} -200 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 0 0 0 {name=p1 lab=VNW}
