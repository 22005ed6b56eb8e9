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
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 14.000n \{vdd\} 14.100n 0 20.100n 0 20.200n \{vdd\} 32.100n \{vdd\} 32.200n 0 38.200n 0 38.300n \{vdd\} 50.200n \{vdd\} 50.300n 0 56.300n 0 56.400n \{vdd\} 68.300n \{vdd\} 68.400n 0 74.400n 0 74.500n \{vdd\} 86.400n \{vdd\} 86.500n 0 92.500n 0 92.600n \{vdd\} 104.500n \{vdd\} 104.600n 0 110.600n 0 110.700n \{vdd\} 122.600n \{vdd\} 122.700n 0 128.700n 0 128.800n \{vdd\} 140.700n \{vdd\} 140.800n 0 146.800n 0 146.900n \{vdd\} 158.800n \{vdd\} 158.900n 0 164.900n 0 165.000n \{vdd\} 176.900n \{vdd\} 177.000n 0 183.000n 0 183.100n \{vdd\} 195.000n \{vdd\} 195.100n 0 201.100n 0 201.200n \{vdd\} 213.100n \{vdd\} 213.200n 0 219.200n 0 219.300n \{vdd\} 231.200n \{vdd\} 231.300n 0 237.300n 0 237.400n \{vdd\} 249.300n \{vdd\} 249.400n 0 255.400n 0 255.500n \{vdd\} 267.400n \{vdd\} 267.500n 0 273.500n 0 273.600n \{vdd\} 285.500n \{vdd\} 285.600n 0 291.600n 0 291.700n \{vdd\} 303.600n \{vdd\} 303.700n 0 309.700n 0 309.800n \{vdd\} 321.700n \{vdd\} 321.800n 0 327.800n 0 327.900n \{vdd\} 339.800n \{vdd\} 339.900n 0 345.900n 0 346.000n \{vdd\} 357.900n \{vdd\} 358.000n 0 364.000n 0 364.100n \{vdd\} 376.000n \{vdd\} 376.100n 0 382.100n 0 382.200n \{vdd\} 394.100n \{vdd\} 394.200n 0 400.200n 0 400.300n \{vdd\} 412.200n \{vdd\} 412.300n 0 418.300n 0 418.400n \{vdd\} 430.300n \{vdd\} 430.400n 0 436.400n 0 436.500n \{vdd\} 448.400n \{vdd\} 448.500n 0 454.500n 0 454.600n \{vdd\} 466.500n \{vdd\} 466.600n 0 472.600n 0 472.700n \{vdd\} 484.600n \{vdd\} 484.700n 0 490.700n 0 490.800n \{vdd\} 502.700n \{vdd\} 502.800n 0 508.800n 0 508.900n \{vdd\} 520.800n \{vdd\} 520.900n 0 526.900n 0 527.000n \{vdd\} 538.900n \{vdd\} 539.000n 0 545.000n 0 545.100n \{vdd\} 557.000n \{vdd\} 557.100n 0 563.100n 0 563.200n \{vdd\} 575.100n \{vdd\} 575.200n 0 581.200n 0 581.300n \{vdd\} 593.200n \{vdd\} 593.300n 0 599.300n 0 599.400n \{vdd\} 611.300n \{vdd\} 611.400n 0 617.400n 0 617.500n \{vdd\} 629.400n \{vdd\} 629.500n 0 635.500n 0 635.600n \{vdd\} 647.500n \{vdd\} 647.600n 0 653.600n 0 653.700n \{vdd\} 665.600n \{vdd\} 665.700n 0 671.700n 0 671.800n \{vdd\} 683.700n \{vdd\} 683.800n 0 689.800n 0 689.900n \{vdd\} 701.800n \{vdd\} 701.900n 0 707.900n 0 708.000n \{vdd\} 719.900n \{vdd\} 720.000n 0 726.000n 0 726.100n \{vdd\} 738.000n \{vdd\} 738.100n 0 744.100n 0 744.200n \{vdd\} 756.100n \{vdd\} 756.200n 0 762.200n 0 762.300n \{vdd\} 774.200n \{vdd\} 774.300n 0 780.300n 0 780.400n \{vdd\} 792.300n \{vdd\} 792.400n 0 798.400n 0 798.500n \{vdd\} 810.400n \{vdd\} 810.500n 0 816.500n 0 816.600n \{vdd\} 828.500n \{vdd\} 828.600n 0 834.600n 0 834.700n \{vdd\} 846.600n \{vdd\} 846.700n 0 852.700n 0 852.800n \{vdd\} 864.700n \{vdd\} 864.800n 0 870.800n 0 870.900n \{vdd\} 882.800n \{vdd\} 882.900n 0 888.900n 0 889.000n \{vdd\} 900.900n \{vdd\} 901.000n 0 907.000n 0 907.100n \{vdd\} 919.000n \{vdd\} 919.100n 0 925.100n 0 925.200n \{vdd\} 937.100n \{vdd\} 937.200n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 15.000n \{vdd\} 15.100n 0 29.100n 0 29.200n \{vdd\} 33.100n \{vdd\} 33.200n 0 47.200n 0 47.300n \{vdd\} 51.200n \{vdd\} 51.300n 0 65.300n 0 65.400n \{vdd\} 69.300n \{vdd\} 69.400n 0 83.400n 0 83.500n \{vdd\} 87.400n \{vdd\} 87.500n 0 101.500n 0 101.600n \{vdd\} 105.500n \{vdd\} 105.600n 0 119.600n 0 119.700n \{vdd\} 123.600n \{vdd\} 123.700n 0 137.700n 0 137.800n \{vdd\} 141.700n \{vdd\} 141.800n 0 155.800n 0 155.900n \{vdd\} 159.800n \{vdd\} 159.900n 0 173.900n 0 174.000n \{vdd\} 177.900n \{vdd\} 178.000n 0 192.000n 0 192.100n \{vdd\} 196.000n \{vdd\} 196.100n 0 210.100n 0 210.200n \{vdd\} 214.100n \{vdd\} 214.200n 0 228.200n 0 228.300n \{vdd\} 232.200n \{vdd\} 232.300n 0 246.300n 0 246.400n \{vdd\} 250.300n \{vdd\} 250.400n 0 264.400n 0 264.500n \{vdd\} 268.400n \{vdd\} 268.500n 0 282.500n 0 282.600n \{vdd\} 286.500n \{vdd\} 286.600n 0 300.600n 0 300.700n \{vdd\} 304.600n \{vdd\} 304.700n 0 318.700n 0 318.800n \{vdd\} 322.700n \{vdd\} 322.800n 0 336.800n 0 336.900n \{vdd\} 340.800n \{vdd\} 340.900n 0 354.900n 0 355.000n \{vdd\} 358.900n \{vdd\} 359.000n 0 373.000n 0 373.100n \{vdd\} 377.000n \{vdd\} 377.100n 0 391.100n 0 391.200n \{vdd\} 395.100n \{vdd\} 395.200n 0 409.200n 0 409.300n \{vdd\} 413.200n \{vdd\} 413.300n 0 427.300n 0 427.400n \{vdd\} 431.300n \{vdd\} 431.400n 0 445.400n 0 445.500n \{vdd\} 449.400n \{vdd\} 449.500n 0 463.500n 0 463.600n \{vdd\} 467.500n \{vdd\} 467.600n 0 481.600n 0 481.700n \{vdd\} 485.600n \{vdd\} 485.700n 0 499.700n 0 499.800n \{vdd\} 503.700n \{vdd\} 503.800n 0 517.800n 0 517.900n \{vdd\} 521.800n \{vdd\} 521.900n 0 535.900n 0 536.000n \{vdd\} 539.900n \{vdd\} 540.000n 0 554.000n 0 554.100n \{vdd\} 558.000n \{vdd\} 558.100n 0 572.100n 0 572.200n \{vdd\} 576.100n \{vdd\} 576.200n 0 590.200n 0 590.300n \{vdd\} 594.200n \{vdd\} 594.300n 0 608.300n 0 608.400n \{vdd\} 612.300n \{vdd\} 612.400n 0 626.400n 0 626.500n \{vdd\} 630.400n \{vdd\} 630.500n 0 644.500n 0 644.600n \{vdd\} 648.500n \{vdd\} 648.600n 0 662.600n 0 662.700n \{vdd\} 666.600n \{vdd\} 666.700n 0 680.700n 0 680.800n \{vdd\} 684.700n \{vdd\} 684.800n 0 698.800n 0 698.900n \{vdd\} 702.800n \{vdd\} 702.900n 0 716.900n 0 717.000n \{vdd\} 720.900n \{vdd\} 721.000n 0 735.000n 0 735.100n \{vdd\} 739.000n \{vdd\} 739.100n 0 753.100n 0 753.200n \{vdd\} 757.100n \{vdd\} 757.200n 0 771.200n 0 771.300n \{vdd\} 775.200n \{vdd\} 775.300n 0 789.300n 0 789.400n \{vdd\} 793.300n \{vdd\} 793.400n 0 807.400n 0 807.500n \{vdd\} 811.400n \{vdd\} 811.500n 0 825.500n 0 825.600n \{vdd\} 829.500n \{vdd\} 829.600n 0 843.600n 0 843.700n \{vdd\} 847.600n \{vdd\} 847.700n 0 861.700n 0 861.800n \{vdd\} 865.700n \{vdd\} 865.800n 0 879.800n 0 879.900n \{vdd\} 883.800n \{vdd\} 883.900n 0 897.900n 0 898.000n \{vdd\} 901.900n \{vdd\} 902.000n 0 916.000n 0 916.100n \{vdd\} 920.000n \{vdd\} 920.100n 0 934.100n 0 934.200n \{vdd\} 938.100n \{vdd\} 938.200n 0)" savecurrent=false}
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
stop when time > 15.100n
tran 100p 938.200n
alter vcm dc = $now
alter vdp dc = 0.005
alter vdn dc = -0.005
let cycle = cycle + 1
let decide_at = 14.000n + cycle * 18.100n
let pause_at = 15.100n + cycle * 18.100n
delete all
stop when time > $&pause_at
resume
set correct = 1
foreach sign 1 -1
  alter vdp dc = 0.005 * $sign
  alter vdn dc = -0.005 * $sign
  let cycle = cycle + 1
  let decide_at = 14.000n + cycle * 18.100n
  let pause_at = 15.100n + cycle * 18.100n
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
  let decide_at = 14.000n + cycle * 18.100n
  let pause_at = 15.100n + cycle * 18.100n
  delete all
  stop when time > $&pause_at
  resume
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    let cycle = cycle + 1
    let decide_at = 14.000n + cycle * 18.100n
    let pause_at = 15.100n + cycle * 18.100n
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
      let decide_at = 14.000n + cycle * 18.100n
      let pause_at = 15.100n + cycle * 18.100n
      delete all
      stop when time > $&pause_at
      resume
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        let cycle = cycle + 1
        let decide_at = 14.000n + cycle * 18.100n
        let pause_at = 15.100n + cycle * 18.100n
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
  let decide_at = 14.000n + cycle * 18.100n
  let pause_at = 15.100n + cycle * 18.100n
  delete all
  stop when time > $&pause_at
  resume
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    let cycle = cycle + 1
    let decide_at = 14.000n + cycle * 18.100n
    let pause_at = 15.100n + cycle * 18.100n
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
      let decide_at = 14.000n + cycle * 18.100n
      let pause_at = 15.100n + cycle * 18.100n
      delete all
      stop when time > $&pause_at
      resume
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        let cycle = cycle + 1
        let decide_at = 14.000n + cycle * 18.100n
        let pause_at = 15.100n + cycle * 18.100n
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
