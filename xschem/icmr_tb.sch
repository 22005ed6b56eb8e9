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
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 14.500n \{vdd\} 14.600n 0 20.600n 0 20.700n \{vdd\} 33.100n \{vdd\} 33.200n 0 39.200n 0 39.300n \{vdd\} 51.700n \{vdd\} 51.800n 0 57.800n 0 57.900n \{vdd\} 70.300n \{vdd\} 70.400n 0 76.400n 0 76.500n \{vdd\} 88.900n \{vdd\} 89.000n 0 95.000n 0 95.100n \{vdd\} 107.500n \{vdd\} 107.600n 0 113.600n 0 113.700n \{vdd\} 126.100n \{vdd\} 126.200n 0 132.200n 0 132.300n \{vdd\} 144.700n \{vdd\} 144.800n 0 150.800n 0 150.900n \{vdd\} 163.300n \{vdd\} 163.400n 0 169.400n 0 169.500n \{vdd\} 181.900n \{vdd\} 182.000n 0 188.000n 0 188.100n \{vdd\} 200.500n \{vdd\} 200.600n 0 206.600n 0 206.700n \{vdd\} 219.100n \{vdd\} 219.200n 0 225.200n 0 225.300n \{vdd\} 237.700n \{vdd\} 237.800n 0 243.800n 0 243.900n \{vdd\} 256.300n \{vdd\} 256.400n 0 262.400n 0 262.500n \{vdd\} 274.900n \{vdd\} 275.000n 0 281.000n 0 281.100n \{vdd\} 293.500n \{vdd\} 293.600n 0 299.600n 0 299.700n \{vdd\} 312.100n \{vdd\} 312.200n 0 318.200n 0 318.300n \{vdd\} 330.700n \{vdd\} 330.800n 0 336.800n 0 336.900n \{vdd\} 349.300n \{vdd\} 349.400n 0 355.400n 0 355.500n \{vdd\} 367.900n \{vdd\} 368.000n 0 374.000n 0 374.100n \{vdd\} 386.500n \{vdd\} 386.600n 0 392.600n 0 392.700n \{vdd\} 405.100n \{vdd\} 405.200n 0 411.200n 0 411.300n \{vdd\} 423.700n \{vdd\} 423.800n 0 429.800n 0 429.900n \{vdd\} 442.300n \{vdd\} 442.400n 0 448.400n 0 448.500n \{vdd\} 460.900n \{vdd\} 461.000n 0 467.000n 0 467.100n \{vdd\} 479.500n \{vdd\} 479.600n 0 485.600n 0 485.700n \{vdd\} 498.100n \{vdd\} 498.200n 0 504.200n 0 504.300n \{vdd\} 516.700n \{vdd\} 516.800n 0 522.800n 0 522.900n \{vdd\} 535.300n \{vdd\} 535.400n 0 541.400n 0 541.500n \{vdd\} 553.900n \{vdd\} 554.000n 0 560.000n 0 560.100n \{vdd\} 572.500n \{vdd\} 572.600n 0 578.600n 0 578.700n \{vdd\} 591.100n \{vdd\} 591.200n 0 597.200n 0 597.300n \{vdd\} 609.700n \{vdd\} 609.800n 0 615.800n 0 615.900n \{vdd\} 628.300n \{vdd\} 628.400n 0 634.400n 0 634.500n \{vdd\} 646.900n \{vdd\} 647.000n 0 653.000n 0 653.100n \{vdd\} 665.500n \{vdd\} 665.600n 0 671.600n 0 671.700n \{vdd\} 684.100n \{vdd\} 684.200n 0 690.200n 0 690.300n \{vdd\} 702.700n \{vdd\} 702.800n 0 708.800n 0 708.900n \{vdd\} 721.300n \{vdd\} 721.400n 0 727.400n 0 727.500n \{vdd\} 739.900n \{vdd\} 740.000n 0 746.000n 0 746.100n \{vdd\} 758.500n \{vdd\} 758.600n 0 764.600n 0 764.700n \{vdd\} 777.100n \{vdd\} 777.200n 0 783.200n 0 783.300n \{vdd\} 795.700n \{vdd\} 795.800n 0 801.800n 0 801.900n \{vdd\} 814.300n \{vdd\} 814.400n 0 820.400n 0 820.500n \{vdd\} 832.900n \{vdd\} 833.000n 0 839.000n 0 839.100n \{vdd\} 851.500n \{vdd\} 851.600n 0 857.600n 0 857.700n \{vdd\} 870.100n \{vdd\} 870.200n 0 876.200n 0 876.300n \{vdd\} 888.700n \{vdd\} 888.800n 0 894.800n 0 894.900n \{vdd\} 907.300n \{vdd\} 907.400n 0 913.400n 0 913.500n \{vdd\} 925.900n \{vdd\} 926.000n 0 932.000n 0 932.100n \{vdd\} 944.500n \{vdd\} 944.600n 0 950.600n 0 950.700n \{vdd\} 963.100n \{vdd\} 963.200n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 15.500n \{vdd\} 15.600n 0 29.600n 0 29.700n \{vdd\} 34.100n \{vdd\} 34.200n 0 48.200n 0 48.300n \{vdd\} 52.700n \{vdd\} 52.800n 0 66.800n 0 66.900n \{vdd\} 71.300n \{vdd\} 71.400n 0 85.400n 0 85.500n \{vdd\} 89.900n \{vdd\} 90.000n 0 104.000n 0 104.100n \{vdd\} 108.500n \{vdd\} 108.600n 0 122.600n 0 122.700n \{vdd\} 127.100n \{vdd\} 127.200n 0 141.200n 0 141.300n \{vdd\} 145.700n \{vdd\} 145.800n 0 159.800n 0 159.900n \{vdd\} 164.300n \{vdd\} 164.400n 0 178.400n 0 178.500n \{vdd\} 182.900n \{vdd\} 183.000n 0 197.000n 0 197.100n \{vdd\} 201.500n \{vdd\} 201.600n 0 215.600n 0 215.700n \{vdd\} 220.100n \{vdd\} 220.200n 0 234.200n 0 234.300n \{vdd\} 238.700n \{vdd\} 238.800n 0 252.800n 0 252.900n \{vdd\} 257.300n \{vdd\} 257.400n 0 271.400n 0 271.500n \{vdd\} 275.900n \{vdd\} 276.000n 0 290.000n 0 290.100n \{vdd\} 294.500n \{vdd\} 294.600n 0 308.600n 0 308.700n \{vdd\} 313.100n \{vdd\} 313.200n 0 327.200n 0 327.300n \{vdd\} 331.700n \{vdd\} 331.800n 0 345.800n 0 345.900n \{vdd\} 350.300n \{vdd\} 350.400n 0 364.400n 0 364.500n \{vdd\} 368.900n \{vdd\} 369.000n 0 383.000n 0 383.100n \{vdd\} 387.500n \{vdd\} 387.600n 0 401.600n 0 401.700n \{vdd\} 406.100n \{vdd\} 406.200n 0 420.200n 0 420.300n \{vdd\} 424.700n \{vdd\} 424.800n 0 438.800n 0 438.900n \{vdd\} 443.300n \{vdd\} 443.400n 0 457.400n 0 457.500n \{vdd\} 461.900n \{vdd\} 462.000n 0 476.000n 0 476.100n \{vdd\} 480.500n \{vdd\} 480.600n 0 494.600n 0 494.700n \{vdd\} 499.100n \{vdd\} 499.200n 0 513.200n 0 513.300n \{vdd\} 517.700n \{vdd\} 517.800n 0 531.800n 0 531.900n \{vdd\} 536.300n \{vdd\} 536.400n 0 550.400n 0 550.500n \{vdd\} 554.900n \{vdd\} 555.000n 0 569.000n 0 569.100n \{vdd\} 573.500n \{vdd\} 573.600n 0 587.600n 0 587.700n \{vdd\} 592.100n \{vdd\} 592.200n 0 606.200n 0 606.300n \{vdd\} 610.700n \{vdd\} 610.800n 0 624.800n 0 624.900n \{vdd\} 629.300n \{vdd\} 629.400n 0 643.400n 0 643.500n \{vdd\} 647.900n \{vdd\} 648.000n 0 662.000n 0 662.100n \{vdd\} 666.500n \{vdd\} 666.600n 0 680.600n 0 680.700n \{vdd\} 685.100n \{vdd\} 685.200n 0 699.200n 0 699.300n \{vdd\} 703.700n \{vdd\} 703.800n 0 717.800n 0 717.900n \{vdd\} 722.300n \{vdd\} 722.400n 0 736.400n 0 736.500n \{vdd\} 740.900n \{vdd\} 741.000n 0 755.000n 0 755.100n \{vdd\} 759.500n \{vdd\} 759.600n 0 773.600n 0 773.700n \{vdd\} 778.100n \{vdd\} 778.200n 0 792.200n 0 792.300n \{vdd\} 796.700n \{vdd\} 796.800n 0 810.800n 0 810.900n \{vdd\} 815.300n \{vdd\} 815.400n 0 829.400n 0 829.500n \{vdd\} 833.900n \{vdd\} 834.000n 0 848.000n 0 848.100n \{vdd\} 852.500n \{vdd\} 852.600n 0 866.600n 0 866.700n \{vdd\} 871.100n \{vdd\} 871.200n 0 885.200n 0 885.300n \{vdd\} 889.700n \{vdd\} 889.800n 0 903.800n 0 903.900n \{vdd\} 908.300n \{vdd\} 908.400n 0 922.400n 0 922.500n \{vdd\} 926.900n \{vdd\} 927.000n 0 941.000n 0 941.100n \{vdd\} 945.500n \{vdd\} 945.600n 0 959.600n 0 959.700n \{vdd\} 964.100n \{vdd\} 964.200n 0)" savecurrent=false}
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
stop when time > 15.600n
tran 100p 964.200n
alter vcm dc = $now
alter vdp dc = 0.005
alter vdn dc = -0.005
let cycle = cycle + 1
let decide_at = 14.500n + cycle * 18.600n
let pause_at = 15.600n + cycle * 18.600n
delete all
stop when time > $&pause_at
resume
set correct = 1
foreach sign 1 -1
  alter vdp dc = 0.005 * $sign
  alter vdn dc = -0.005 * $sign
  let cycle = cycle + 1
  let decide_at = 14.500n + cycle * 18.600n
  let pause_at = 15.600n + cycle * 18.600n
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
  let decide_at = 14.500n + cycle * 18.600n
  let pause_at = 15.600n + cycle * 18.600n
  delete all
  stop when time > $&pause_at
  resume
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    let cycle = cycle + 1
    let decide_at = 14.500n + cycle * 18.600n
    let pause_at = 15.600n + cycle * 18.600n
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
      let decide_at = 14.500n + cycle * 18.600n
      let pause_at = 15.600n + cycle * 18.600n
      delete all
      stop when time > $&pause_at
      resume
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        let cycle = cycle + 1
        let decide_at = 14.500n + cycle * 18.600n
        let pause_at = 15.600n + cycle * 18.600n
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
  let decide_at = 14.500n + cycle * 18.600n
  let pause_at = 15.600n + cycle * 18.600n
  delete all
  stop when time > $&pause_at
  resume
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    let cycle = cycle + 1
    let decide_at = 14.500n + cycle * 18.600n
    let pause_at = 15.600n + cycle * 18.600n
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
      let decide_at = 14.500n + cycle * 18.600n
      let pause_at = 15.600n + cycle * 18.600n
      delete all
      stop when time > $&pause_at
      resume
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        let cycle = cycle + 1
        let decide_at = 14.500n + cycle * 18.600n
        let pause_at = 15.600n + cycle * 18.600n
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
