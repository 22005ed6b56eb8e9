** Comparator stand-in for the pre-layout netlist tests, shaped like cells/comparator.spice
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
*.PININFO INP:I INN:I EN:I STROBE:I OUTP:O OUTN:O VDD:B VSS:B
xload VDD MN VDD MP VSS resistor_array_load
xcascode MN MP ENI X1 X2 VSS cascode_pair
xinput X1 X2 INP INN CS VSS diff_pair_input
xsteer CS LS STB STP TAIL VSS diff_pair_steer
xmirror BG TAIL BG MS VSS current_mirror_tail
xbias VDD RD VSS resistor_array_bias
xcs CS VSS cs_cap
xlatch MN MP LS VSS latch_pair
xequalisers X1 X2 MN MP ENB ENI VDD VSS equalisers
xstrobe STROBE STP STB CLKS VDD VSS strobe_buffer
xenable EN ENB ENI RD BG MS VDD VSS enable
xslave CLKS MP MN SB RB VDD VSS slave_latch
xsr SB RB OUTP OUTN VDD VSS sr_latch
.ends

.subckt resistor_array_load A1 A2 B1 B2 VSS
XR1 A1 A2 VSS sky130_fd_pr__res_high_po_1p41 L=12 mult=1 m=1
XR2 B1 B2 VSS sky130_fd_pr__res_high_po_1p41 L=12 mult=1 m=1
.ends

.subckt cascode_pair D1 D2 G S1 S2 VSS
XM1 D1 G S1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
XM2 D2 G S2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
.ends

.subckt diff_pair_input D1 D2 G1 G2 S VSS
XM1 D1 G1 S VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 mult=1 m=1
XM2 D2 G2 S VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 mult=1 m=1
.ends

.subckt diff_pair_steer D1 D2 G1 G2 S VSS
XM1 D1 G1 S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
XM2 D2 G2 S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
.ends

.subckt current_mirror_tail REF OUT G S VSS
XM1 OUT G S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XM2 REF G S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends

.subckt resistor_array_bias A1 A2 VSS
XR1 A1 A_1 VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XR2 A_1 A2 VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends

.subckt cs_cap CS VSS
XMC1 VSS CS VSS VSS sky130_fd_pr__pfet_g5v0d10v5 L=5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

.subckt latch_pair D1 D2 S VSS
XM1 D1 D2 S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
XM2 D2 D1 S VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
.ends

.subckt equalisers X1 X2 MN MP ENB ENI VDD VSS
XMN1 X1 ENB X2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMP1 X1 ENI X2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMP2 MN ENI MP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends

.subckt strobe_buffer STROBE STP STB CLKS VDD VSS
XMN1 SB1 STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1
+ mult=1 m=1
XMN2 STP SB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN3 STB STP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN4 D1 STP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
XMN5 D2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 mult=1 m=1
XMN7 CLKS D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 mult=1 m=1
.ends

.subckt enable EN ENB ENI RD BG MS VDD VSS
XMN1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 mult=1 m=1
XMN2 ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1 mult=1 m=1
XMN3 RD EN BG VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN5 MS EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 mult=1 m=1
.ends

.subckt slave_latch CLK INP INN SB RB VDD VSS
XMN1 T CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=1 m=1
XMN2 P1 INP T VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN3 P2 INN T VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN4 SB RB P1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN5 RB SB P2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends

.subckt sr_latch SB RB Q QB VDD VSS
XMN1 Q SB N1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN2 N1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN3 QB RB N2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN4 N2 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
