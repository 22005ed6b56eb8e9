v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -580 -100 -580 {lab=VDD}
N 80 -580 100 -580 {lab=VDD}
N 0 -500 0 -480 {lab=VSS}
N -80 -540 -120 -540 {lab=MN}
N -120 -540 -120 -460 {lab=MN}
N -120 -460 -20 -460 {lab=MN}
N -20 -460 -20 -420 {lab=MN}
N 80 -540 120 -540 {lab=MP}
N 120 -540 120 -460 {lab=MP}
N 120 -460 20 -460 {lab=MP}
N 20 -460 20 -420 {lab=MP}
N -80 -360 -100 -360 {lab=ENI}
N 80 -360 100 -360 {lab=VSS}
N -20 -300 -20 -260 {lab=X1}
N -20 -260 -20 -220 {lab=X1}
N 20 -300 20 -260 {lab=X2}
N 20 -260 20 -220 {lab=X2}
N -80 -160 -100 -160 {lab=INP}
N 80 -160 100 -160 {lab=INN}
N 40 -100 40 -80 {lab=VSS}
N 0 -100 0 -40 {lab=CS}
N 0 -40 -20 -40 {lab=CS}
N -20 -40 -20 0 {lab=CS}
N -20 0 -20 20 {lab=CS}
N 20 20 20 0 {lab=LS}
N -80 80 -100 80 {lab=STB}
N 80 80 100 80 {lab=STP}
N 40 140 40 160 {lab=VSS}
N 0 140 0 170 {lab=TAIL}
N 0 170 0 190 {lab=TAIL}
N 0 190 20 190 {lab=TAIL}
N 20 190 20 240 {lab=TAIL}
N -20 240 -20 220 {lab=BG}
N -80 300 -100 300 {lab=BG}
N 0 360 0 380 {lab=MS}
N 40 380 40 360 {lab=VSS}
N -440 280 -460 280 {lab=VDD}
N -440 320 -460 320 {lab=RD}
N -360 360 -360 380 {lab=VSS}
N -160 0 -20 0 {lab=CS}
N 300 -420 300 -440 {lab=MN}
N 340 -420 340 -440 {lab=MP}
N 320 -300 320 -280 {lab=LS}
N 360 -300 360 -280 {lab=VSS}
N 820 -420 840 -420 {lab=X1}
N 820 -380 840 -380 {lab=X2}
N 820 -340 840 -340 {lab=MN}
N 820 -300 840 -300 {lab=MP}
N 580 -380 560 -380 {lab=ENB}
N 580 -340 560 -340 {lab=ENI}
N 700 -470 700 -490 {lab=VDD}
N 700 -250 700 -230 {lab=VSS}
N 580 -40 560 -40 {lab=STROBE}
N 820 -80 840 -80 {lab=STP}
N 820 -40 840 -40 {lab=STB}
N 820 0 840 0 {lab=CLKS}
N 700 -130 700 -150 {lab=VDD}
N 700 50 700 70 {lab=VSS}
N 580 280 560 280 {lab=EN}
N 820 220 840 220 {lab=ENB}
N 820 260 840 260 {lab=ENI}
N 820 300 840 300 {lab=RD}
N 820 340 840 340 {lab=BG}
N 700 170 700 150 {lab=VDD}
N 700 390 700 410 {lab=VSS}
N 1000 -400 980 -400 {lab=CLKS}
N 1000 -360 980 -360 {lab=MP}
N 1000 -320 980 -320 {lab=MN}
N 1120 -450 1120 -470 {lab=VDD}
N 1120 -270 1120 -250 {lab=VSS}
N 1580 -380 1600 -380 {lab=OUTP}
N 1580 -340 1600 -340 {lab=OUTN}
N 1460 -430 1460 -450 {lab=VDD}
N 1460 -290 1460 -270 {lab=VSS}
N 1240 -380 1290 -380 {lab=SB}
N 1290 -380 1340 -380 {lab=SB}
N 1240 -340 1290 -340 {lab=RB}
N 1290 -340 1340 -340 {lab=RB}
C {devices/ipin.sym} -1000 -560 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1000 -520 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1000 -480 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -1000 -440 0 0 {name=p4 lab=STROBE}
C {devices/opin.sym} -1000 -400 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -1000 -360 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -1000 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -1000 -280 0 0 {name=p8 lab=VSS}
C {resistor_array_load.sym} 0 -560 0 0 {name=xload}
C {cascode_pair.sym} 0 -360 0 0 {name=xcascode}
C {diff_pair_input.sym} 0 -160 0 0 {name=xinput}
C {devices/lab_pin.sym} -100 -580 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -580 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -540 0 0 {name=l4 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l5 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} -100 -360 0 0 {name=l6 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l8 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l9 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {diff_pair_steer.sym} 0 80 0 0 {name=xsteer}
C {current_mirror_tail.sym} 0 300 0 0 {name=xmirror}
C {resistor_array_bias.sym} -360 300 0 0 {name=xbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=LS}
C {devices/lab_pin.sym} -100 80 0 0 {name=l14 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 100 80 0 1 {name=l15 sig_type=std_logic lab=STP}
C {devices/lab_pin.sym} 40 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} -100 300 0 0 {name=l19 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 0 380 0 0 {name=l20 sig_type=std_logic lab=MS}
C {devices/lab_pin.sym} 40 380 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -460 280 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 320 0 0 {name=l22 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -360 380 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {cs_cap.sym} -400 -40 0 0 {name=xcs}
C {devices/lab_pin.sym} -520 -40 0 0 {name=l24 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -400 30 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 0 0 1 {name=l25 sig_type=std_logic lab=CS}
C {latch_pair.sym} 320 -360 0 0 {name=xlatch}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l26 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l27 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l28 sig_type=std_logic lab=LS}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {equalisers.sym} 700 -360 0 0 {name=xequalisers}
C {strobe_buffer.sym} 700 -40 0 0 {name=xstrobe}
C {enable.sym} 700 280 0 0 {name=xenable}
C {slave_latch.sym} 1120 -360 0 0 {name=xslave}
C {sr_latch.sym} 1460 -360 0 0 {name=xsr}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l30 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l31 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 840 -340 0 1 {name=l32 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l33 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l35 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l38 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l39 sig_type=std_logic lab=STP}
C {devices/lab_pin.sym} 840 -40 0 1 {name=l40 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} 840 0 0 1 {name=l41 sig_type=std_logic lab=CLKS}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 280 0 0 {name=l44 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 840 220 0 1 {name=l45 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 840 260 0 1 {name=l46 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 840 300 0 1 {name=l47 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 840 340 0 1 {name=l48 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 700 150 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 410 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 740 390 740 410 {lab=MS}
N -500 -40 -520 -40 {lab=CS}
N -400 10 -400 30 {lab=VSS}
C {devices/lab_pin.sym} 740 410 0 1 {name=l91 sig_type=std_logic lab=MS}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l51 sig_type=std_logic lab=CLKS}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l52 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l53 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -380 0 1 {name=l56 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1600 -340 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1460 -450 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1290 -380 0 1 {name=l60 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1290 -340 0 1 {name=l61 sig_type=std_logic lab=RB}
