v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/icmr_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
C {comparator.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 110 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 480 20 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 60 0 0 {name=l6 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 20 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -40 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -40 -170 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 80 -200 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 80 -170 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 200 -200 0 0 {name=Vcm value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vdp value="0.005" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l16 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 440 -200 0 0 {name=Vdn value="-0.005" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 20.000n \{vdd\} 20.100n 0 26.100n 0 26.200n \{vdd\} 44.100n \{vdd\} 44.200n 0 50.200n 0 50.300n \{vdd\} 68.200n \{vdd\} 68.300n 0 74.300n 0 74.400n \{vdd\} 92.300n \{vdd\} 92.400n 0 98.400n 0 98.500n \{vdd\} 116.400n \{vdd\} 116.500n 0 122.500n 0 122.600n \{vdd\} 140.500n \{vdd\} 140.600n 0 146.600n 0 146.700n \{vdd\} 164.600n \{vdd\} 164.700n 0 170.700n 0 170.800n \{vdd\} 188.700n \{vdd\} 188.800n 0 194.800n 0 194.900n \{vdd\} 212.800n \{vdd\} 212.900n 0 218.900n 0 219.000n \{vdd\} 236.900n \{vdd\} 237.000n 0 243.000n 0 243.100n \{vdd\} 261.000n \{vdd\} 261.100n 0 267.100n 0 267.200n \{vdd\} 285.100n \{vdd\} 285.200n 0 291.200n 0 291.300n \{vdd\} 309.200n \{vdd\} 309.300n 0 315.300n 0 315.400n \{vdd\} 333.300n \{vdd\} 333.400n 0 339.400n 0 339.500n \{vdd\} 357.400n \{vdd\} 357.500n 0 363.500n 0 363.600n \{vdd\} 381.500n \{vdd\} 381.600n 0 387.600n 0 387.700n \{vdd\} 405.600n \{vdd\} 405.700n 0 411.700n 0 411.800n \{vdd\} 429.700n \{vdd\} 429.800n 0 435.800n 0 435.900n \{vdd\} 453.800n \{vdd\} 453.900n 0 459.900n 0 460.000n \{vdd\} 477.900n \{vdd\} 478.000n 0 484.000n 0 484.100n \{vdd\} 502.000n \{vdd\} 502.100n 0 508.100n 0 508.200n \{vdd\} 526.100n \{vdd\} 526.200n 0 532.200n 0 532.300n \{vdd\} 550.200n \{vdd\} 550.300n 0 556.300n 0 556.400n \{vdd\} 574.300n \{vdd\} 574.400n 0 580.400n 0 580.500n \{vdd\} 598.400n \{vdd\} 598.500n 0 604.500n 0 604.600n \{vdd\} 622.500n \{vdd\} 622.600n 0 628.600n 0 628.700n \{vdd\} 646.600n \{vdd\} 646.700n 0 652.700n 0 652.800n \{vdd\} 670.700n \{vdd\} 670.800n 0 676.800n 0 676.900n \{vdd\} 694.800n \{vdd\} 694.900n 0 700.900n 0 701.000n \{vdd\} 718.900n \{vdd\} 719.000n 0 725.000n 0 725.100n \{vdd\} 743.000n \{vdd\} 743.100n 0 749.100n 0 749.200n \{vdd\} 767.100n \{vdd\} 767.200n 0 773.200n 0 773.300n \{vdd\} 791.200n \{vdd\} 791.300n 0 797.300n 0 797.400n \{vdd\} 815.300n \{vdd\} 815.400n 0 821.400n 0 821.500n \{vdd\} 839.400n \{vdd\} 839.500n 0 845.500n 0 845.600n \{vdd\} 863.500n \{vdd\} 863.600n 0 869.600n 0 869.700n \{vdd\} 887.600n \{vdd\} 887.700n 0 893.700n 0 893.800n \{vdd\} 911.700n \{vdd\} 911.800n 0 917.800n 0 917.900n \{vdd\} 935.800n \{vdd\} 935.900n 0 941.900n 0 942.000n \{vdd\} 959.900n \{vdd\} 960.000n 0 966.000n 0 966.100n \{vdd\} 984.000n \{vdd\} 984.100n 0 990.100n 0 990.200n \{vdd\} 1008.100n \{vdd\} 1008.200n 0 1014.200n 0 1014.300n \{vdd\} 1032.200n \{vdd\} 1032.300n 0 1038.300n 0 1038.400n \{vdd\} 1056.300n \{vdd\} 1056.400n 0 1062.400n 0 1062.500n \{vdd\} 1080.400n \{vdd\} 1080.500n 0 1086.500n 0 1086.600n \{vdd\} 1104.500n \{vdd\} 1104.600n 0 1110.600n 0 1110.700n \{vdd\} 1128.600n \{vdd\} 1128.700n 0 1134.700n 0 1134.800n \{vdd\} 1152.700n \{vdd\} 1152.800n 0 1158.800n 0 1158.900n \{vdd\} 1176.800n \{vdd\} 1176.900n 0 1182.900n 0 1183.000n \{vdd\} 1200.900n \{vdd\} 1201.000n 0 1207.000n 0 1207.100n \{vdd\} 1225.000n \{vdd\} 1225.100n 0 1231.100n 0 1231.200n \{vdd\} 1249.100n \{vdd\} 1249.200n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 16.000n 0 16.100n \{vdd\} 21.000n \{vdd\} 21.100n 0 40.100n 0 40.200n \{vdd\} 45.100n \{vdd\} 45.200n 0 64.200n 0 64.300n \{vdd\} 69.200n \{vdd\} 69.300n 0 88.300n 0 88.400n \{vdd\} 93.300n \{vdd\} 93.400n 0 112.400n 0 112.500n \{vdd\} 117.400n \{vdd\} 117.500n 0 136.500n 0 136.600n \{vdd\} 141.500n \{vdd\} 141.600n 0 160.600n 0 160.700n \{vdd\} 165.600n \{vdd\} 165.700n 0 184.700n 0 184.800n \{vdd\} 189.700n \{vdd\} 189.800n 0 208.800n 0 208.900n \{vdd\} 213.800n \{vdd\} 213.900n 0 232.900n 0 233.000n \{vdd\} 237.900n \{vdd\} 238.000n 0 257.000n 0 257.100n \{vdd\} 262.000n \{vdd\} 262.100n 0 281.100n 0 281.200n \{vdd\} 286.100n \{vdd\} 286.200n 0 305.200n 0 305.300n \{vdd\} 310.200n \{vdd\} 310.300n 0 329.300n 0 329.400n \{vdd\} 334.300n \{vdd\} 334.400n 0 353.400n 0 353.500n \{vdd\} 358.400n \{vdd\} 358.500n 0 377.500n 0 377.600n \{vdd\} 382.500n \{vdd\} 382.600n 0 401.600n 0 401.700n \{vdd\} 406.600n \{vdd\} 406.700n 0 425.700n 0 425.800n \{vdd\} 430.700n \{vdd\} 430.800n 0 449.800n 0 449.900n \{vdd\} 454.800n \{vdd\} 454.900n 0 473.900n 0 474.000n \{vdd\} 478.900n \{vdd\} 479.000n 0 498.000n 0 498.100n \{vdd\} 503.000n \{vdd\} 503.100n 0 522.100n 0 522.200n \{vdd\} 527.100n \{vdd\} 527.200n 0 546.200n 0 546.300n \{vdd\} 551.200n \{vdd\} 551.300n 0 570.300n 0 570.400n \{vdd\} 575.300n \{vdd\} 575.400n 0 594.400n 0 594.500n \{vdd\} 599.400n \{vdd\} 599.500n 0 618.500n 0 618.600n \{vdd\} 623.500n \{vdd\} 623.600n 0 642.600n 0 642.700n \{vdd\} 647.600n \{vdd\} 647.700n 0 666.700n 0 666.800n \{vdd\} 671.700n \{vdd\} 671.800n 0 690.800n 0 690.900n \{vdd\} 695.800n \{vdd\} 695.900n 0 714.900n 0 715.000n \{vdd\} 719.900n \{vdd\} 720.000n 0 739.000n 0 739.100n \{vdd\} 744.000n \{vdd\} 744.100n 0 763.100n 0 763.200n \{vdd\} 768.100n \{vdd\} 768.200n 0 787.200n 0 787.300n \{vdd\} 792.200n \{vdd\} 792.300n 0 811.300n 0 811.400n \{vdd\} 816.300n \{vdd\} 816.400n 0 835.400n 0 835.500n \{vdd\} 840.400n \{vdd\} 840.500n 0 859.500n 0 859.600n \{vdd\} 864.500n \{vdd\} 864.600n 0 883.600n 0 883.700n \{vdd\} 888.600n \{vdd\} 888.700n 0 907.700n 0 907.800n \{vdd\} 912.700n \{vdd\} 912.800n 0 931.800n 0 931.900n \{vdd\} 936.800n \{vdd\} 936.900n 0 955.900n 0 956.000n \{vdd\} 960.900n \{vdd\} 961.000n 0 980.000n 0 980.100n \{vdd\} 985.000n \{vdd\} 985.100n 0 1004.100n 0 1004.200n \{vdd\} 1009.100n \{vdd\} 1009.200n 0 1028.200n 0 1028.300n \{vdd\} 1033.200n \{vdd\} 1033.300n 0 1052.300n 0 1052.400n \{vdd\} 1057.300n \{vdd\} 1057.400n 0 1076.400n 0 1076.500n \{vdd\} 1081.400n \{vdd\} 1081.500n 0 1100.500n 0 1100.600n \{vdd\} 1105.500n \{vdd\} 1105.600n 0 1124.600n 0 1124.700n \{vdd\} 1129.600n \{vdd\} 1129.700n 0 1148.700n 0 1148.800n \{vdd\} 1153.700n \{vdd\} 1153.800n 0 1172.800n 0 1172.900n \{vdd\} 1177.800n \{vdd\} 1177.900n 0 1196.900n 0 1197.000n \{vdd\} 1201.900n \{vdd\} 1202.000n 0 1221.000n 0 1221.100n \{vdd\} 1226.000n \{vdd\} 1226.100n 0 1245.100n 0 1245.200n \{vdd\} 1250.100n \{vdd\} 1250.200n 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 680 -170 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn)

* Middle of the supply first, then 7 halvings towards each rail that fails
set now = 1.65
alter vdp dc = 0.005
alter vdn dc = -0.005
let cycle = 0
delete all
stop when time > 21.100n
tran 100p 1250.200n
alter vcm dc = $now
alter vdp dc = 0.005
alter vdn dc = -0.005
let cycle = cycle + 1
let decide_at = 20.000n + cycle * 24.100n
let pause_at = 21.100n + cycle * 24.100n
delete all
stop when time > $&pause_at
resume
set correct = 1
foreach sign 1 -1
  alter vdp dc = 0.005 * $sign
  alter vdn dc = -0.005 * $sign
  let cycle = cycle + 1
  let decide_at = 20.000n + cycle * 24.100n
  let pause_at = 21.100n + cycle * 24.100n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"icmr at $now V, sign $sign, void outputs equal\\"
    set voids = 1
  end
  if $sign * decision < supply / 2
    set correct = 0
  end
  if $correct = 0
    break
  end
end
if $correct = 1
  echo \\"icmr at $now V: correct\\"
else
  echo \\"icmr at $now V: not correct\\"
end
if $correct = 0
  echo \\"icmr: 1.65 V is not decided correctly, no vcm_low_v or vcm_high_v\\"
else
  set good = 1.65
  set bad = 0
  set now = 0
  alter vcm dc = $now
  alter vdp dc = 0.005
  alter vdn dc = -0.005
  let cycle = cycle + 1
  let decide_at = 20.000n + cycle * 24.100n
  let pause_at = 21.100n + cycle * 24.100n
  delete all
  stop when time > $&pause_at
  resume
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    let cycle = cycle + 1
    let decide_at = 20.000n + cycle * 24.100n
    let pause_at = 21.100n + cycle * 24.100n
    delete all
    stop when time > $&pause_at
    resume
    meas tran high_p find v(outp) at=$&decide_at
    meas tran high_n find v(outn) at=$&decide_at
    meas tran supply find v(vdd) at=$&decide_at
    let decision = high_p - high_n
    if abs(decision) < supply / 2
      echo \\"icmr at $now V, sign $sign, void outputs equal\\"
      set voids = 1
    end
    if $sign * decision < supply / 2
      set correct = 0
    end
    if $correct = 0
      break
    end
  end
  if $correct = 1
    echo \\"icmr at $now V: correct\\"
  else
    echo \\"icmr at $now V: not correct\\"
  end
  if $correct = 1
    set good = 0
  else
    repeat 7
      let middle = ($good + $bad) / 2
      set now = \\"$&middle\\"
      alter vcm dc = $now
      alter vdp dc = 0.005
      alter vdn dc = -0.005
      let cycle = cycle + 1
      let decide_at = 20.000n + cycle * 24.100n
      let pause_at = 21.100n + cycle * 24.100n
      delete all
      stop when time > $&pause_at
      resume
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        let cycle = cycle + 1
        let decide_at = 20.000n + cycle * 24.100n
        let pause_at = 21.100n + cycle * 24.100n
        delete all
        stop when time > $&pause_at
        resume
        meas tran high_p find v(outp) at=$&decide_at
        meas tran high_n find v(outn) at=$&decide_at
        meas tran supply find v(vdd) at=$&decide_at
        let decision = high_p - high_n
        if abs(decision) < supply / 2
          echo \\"icmr at $now V, sign $sign, void outputs equal\\"
          set voids = 1
        end
        if $sign * decision < supply / 2
          set correct = 0
        end
        if $correct = 0
          break
        end
      end
      if $correct = 1
        echo \\"icmr at $now V: correct\\"
      else
        echo \\"icmr at $now V: not correct\\"
      end
      if $correct = 1
        set good = \\"$now\\"
      else
        set bad = \\"$now\\"
      end
    end
    echo \\"icmr: vcm_low_v edge between $bad and $good V\\"
  end
  echo \\"vcm_low_v = $good\\"
  set good = 1.65
  set bad = 3.3
  set now = 3.3
  alter vcm dc = $now
  alter vdp dc = 0.005
  alter vdn dc = -0.005
  let cycle = cycle + 1
  let decide_at = 20.000n + cycle * 24.100n
  let pause_at = 21.100n + cycle * 24.100n
  delete all
  stop when time > $&pause_at
  resume
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    let cycle = cycle + 1
    let decide_at = 20.000n + cycle * 24.100n
    let pause_at = 21.100n + cycle * 24.100n
    delete all
    stop when time > $&pause_at
    resume
    meas tran high_p find v(outp) at=$&decide_at
    meas tran high_n find v(outn) at=$&decide_at
    meas tran supply find v(vdd) at=$&decide_at
    let decision = high_p - high_n
    if abs(decision) < supply / 2
      echo \\"icmr at $now V, sign $sign, void outputs equal\\"
      set voids = 1
    end
    if $sign * decision < supply / 2
      set correct = 0
    end
    if $correct = 0
      break
    end
  end
  if $correct = 1
    echo \\"icmr at $now V: correct\\"
  else
    echo \\"icmr at $now V: not correct\\"
  end
  if $correct = 1
    set good = 3.3
  else
    repeat 7
      let middle = ($good + $bad) / 2
      set now = \\"$&middle\\"
      alter vcm dc = $now
      alter vdp dc = 0.005
      alter vdn dc = -0.005
      let cycle = cycle + 1
      let decide_at = 20.000n + cycle * 24.100n
      let pause_at = 21.100n + cycle * 24.100n
      delete all
      stop when time > $&pause_at
      resume
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        let cycle = cycle + 1
        let decide_at = 20.000n + cycle * 24.100n
        let pause_at = 21.100n + cycle * 24.100n
        delete all
        stop when time > $&pause_at
        resume
        meas tran high_p find v(outp) at=$&decide_at
        meas tran high_n find v(outn) at=$&decide_at
        meas tran supply find v(vdd) at=$&decide_at
        let decision = high_p - high_n
        if abs(decision) < supply / 2
          echo \\"icmr at $now V, sign $sign, void outputs equal\\"
          set voids = 1
        end
        if $sign * decision < supply / 2
          set correct = 0
        end
        if $correct = 0
          break
        end
      end
      if $correct = 1
        echo \\"icmr at $now V: correct\\"
      else
        echo \\"icmr at $now V: not correct\\"
      end
      if $correct = 1
        set good = \\"$now\\"
      else
        set bad = \\"$now\\"
      end
    end
    echo \\"icmr: vcm_high_v edge between $bad and $good V\\"
  end
  echo \\"vcm_high_v = $good\\"
end
destroy all
.endc"}
