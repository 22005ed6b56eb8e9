v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/regen_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 320 -200 0 0 {name=Vdp value="0" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l16 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 440 -200 0 0 {name=Vdn value="0" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 19.000n \{vdd\} 19.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 20.000n \{vdd\} 20.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 680 -170 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-5 vntol=1e-9
save v(strobe) v(vdd) v(outp) v(outn) v(x1.mp) v(x1.mn)

* Decision at the two ends of the search range
set low = -0.02
set high = 0.02
foreach end $low $high
  let half = $end / 2
  let minus = -half
  alter vdp dc = $&half
  alter vdn dc = $&minus
  tran 10p 20.000n
  meas tran supply find v(vdd) at=1n
  let half_supply = supply / 2
  set half_supply = \\"$&half_supply\\"
  meas tran high_p find v(outp) at=19.000n
  meas tran high_n find v(outn) at=19.000n
  let decision = high_p - high_n
  if abs(decision) < $half_supply
    echo \\"regen void outputs equal at $end V\\"
  end
  echo \\"regen end $end $&decision\\"
  destroy all
end

* Trip point by bisection
repeat 19
  let middle = ($low + $high) / 2
  let half = middle / 2
  let minus = -half
  alter vdp dc = $&half
  alter vdn dc = $&minus
  set now = \\"$&middle\\"
  tran 10p 20.000n
  meas tran high_p find v(outp) at=19.000n
  meas tran high_n find v(outn) at=19.000n
  let decision = high_p - high_n
  if abs(decision) < $half_supply
    echo \\"regen void outputs equal at $now V\\"
  end
  if decision > 0
    set high = \\"$now\\"
  else
    set low = \\"$now\\"
  end
  destroy all
end
let trip = ($low + $high) / 2
let resolution = $high - $low
set trip = \\"$&trip\\"
echo \\"regen trip $&trip\\"
echo \\"regen resolution $&resolution\\"

* Decision times on both sides of the trip point
foreach input 1e-05 -1e-05 3e-05 -3e-05 0.0001 -0.0001 0.0003 -0.0003 0.001 -0.001 0.003 -0.003 0.01 -0.01
  let half = ($trip + $input) / 2
  let minus = -half
  alter vdp dc = $&half
  alter vdn dc = $&minus
  tran 10p 20.000n
  let master = v(x1.mp) - v(x1.mn)
  meas tran sampled find master at=11.000n
  meas tran last find master at=19.000n
  meas tran strobe_time when v(strobe)=$half_supply rise=1
  meas tran high_p find v(outp) at=19.000n
  meas tran high_n find v(outn) at=19.000n
  let decision = high_p - high_n
  let sign = decision / abs(decision)
  if abs(decision) < $half_supply
    echo \\"regen void outputs equal at $input V from the trip point\\"
  end
  if last * $input > 0 and abs(last) >= 0.4
    if $input > 0
      meas tran crossing when master=0.4 rise=1 from=11.000n
    else
      meas tran crossing when master=-0.4 fall=1 from=11.000n
    end
    let delay = crossing - strobe_time
    echo \\"regen point $input $&delay $&sign\\"
  else
    echo \\"regen point $input miss $&sign\\"
  end
  echo \\"regen sampled $input $&sampled\\"
  destroy all
end
.endc"}
