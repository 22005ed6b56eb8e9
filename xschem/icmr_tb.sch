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
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 20.000n \{vdd\} 20.100n 0 26.100n 0 26.200n \{vdd\} 44.100n \{vdd\} 44.200n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 16.000n 0 16.100n \{vdd\} 21.000n \{vdd\} 21.100n 0 40.100n 0 40.200n \{vdd\} 45.100n \{vdd\} 45.200n 0)" savecurrent=false}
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
alter vcm dc = $now
set correct = 1
foreach sign 1 -1
  alter vdp dc = 0.005 * $sign
  alter vdn dc = -0.005 * $sign
  tran 100p 45.200n
  meas tran high_p find v(outp) at=44.100n
  meas tran high_n find v(outn) at=44.100n
  meas tran supply find v(vdd) at=44.100n
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"icmr at $now V, sign $sign, void outputs equal\\"
    set voids = 1
  end
  if $sign * decision < supply / 2
    set correct = 0
  end
  destroy all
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
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    tran 100p 45.200n
    meas tran high_p find v(outp) at=44.100n
    meas tran high_n find v(outn) at=44.100n
    meas tran supply find v(vdd) at=44.100n
    let decision = high_p - high_n
    if abs(decision) < supply / 2
      echo \\"icmr at $now V, sign $sign, void outputs equal\\"
      set voids = 1
    end
    if $sign * decision < supply / 2
      set correct = 0
    end
    destroy all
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
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        tran 100p 45.200n
        meas tran high_p find v(outp) at=44.100n
        meas tran high_n find v(outn) at=44.100n
        meas tran supply find v(vdd) at=44.100n
        let decision = high_p - high_n
        if abs(decision) < supply / 2
          echo \\"icmr at $now V, sign $sign, void outputs equal\\"
          set voids = 1
        end
        if $sign * decision < supply / 2
          set correct = 0
        end
        destroy all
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
  set correct = 1
  foreach sign 1 -1
    alter vdp dc = 0.005 * $sign
    alter vdn dc = -0.005 * $sign
    tran 100p 45.200n
    meas tran high_p find v(outp) at=44.100n
    meas tran high_n find v(outn) at=44.100n
    meas tran supply find v(vdd) at=44.100n
    let decision = high_p - high_n
    if abs(decision) < supply / 2
      echo \\"icmr at $now V, sign $sign, void outputs equal\\"
      set voids = 1
    end
    if $sign * decision < supply / 2
      set correct = 0
    end
    destroy all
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
      set correct = 1
      foreach sign 1 -1
        alter vdp dc = 0.005 * $sign
        alter vdn dc = -0.005 * $sign
        tran 100p 45.200n
        meas tran high_p find v(outp) at=44.100n
        meas tran high_n find v(outn) at=44.100n
        meas tran supply find v(vdd) at=44.100n
        let decision = high_p - high_n
        if abs(decision) < supply / 2
          echo \\"icmr at $now V, sign $sign, void outputs equal\\"
          set voids = 1
        end
        if $sign * decision < supply / 2
          set correct = 0
        end
        destroy all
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
