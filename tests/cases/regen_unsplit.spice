Comparator regeneration bench before the split
* benches/regen.spice at commit bc01103 without its comparator, with the pattern transient that the settling bench took over
x1 VDD VSS INP INN EN STROBE OUTP OUTN comparator
Vdd VDD GND {vdd}
Vss VSS GND 0
Vcm CM GND 1.65
Vdp INP_DC CM 0
Vdn INN_DC CM 0
Vpp INP INP_DC PWL(0.000n 0 23.000n {pattern*0} 23.100n {pattern*0} 47.000n {pattern*0} 47.100n {pattern*0.005} 71.000n {pattern*0.005}
+ 71.100n {pattern*0} 95.000n {pattern*0} 95.100n {pattern*-0.005} 119.000n {pattern*-0.005} 119.100n {pattern*0} 143.000n {pattern*0}
+ 143.100n {pattern*0})
Vpn INN INN_DC PWL(0.000n 0 23.000n {-pattern*0} 23.100n {-pattern*0} 47.000n {-pattern*0} 47.100n {-pattern*0.005} 71.000n {-pattern*0.005}
+ 71.100n {-pattern*0} 95.000n {-pattern*0} 95.100n {-pattern*-0.005} 119.000n {-pattern*-0.005} 119.100n {-pattern*0} 143.000n {-pattern*0}
+ 143.100n {-pattern*0})
Ven EN GND PWL(0.000n 0 2.000n 0 2.100n {vdd} 19.000n {vdd} 19.100n 0 26.000n 0 26.100n {vdd} 43.000n {vdd} 43.100n 0 50.000n 0 50.100n
+ {vdd} 67.000n {vdd} 67.100n 0 74.000n 0 74.100n {vdd} 91.000n {vdd} 91.100n 0 98.000n 0 98.100n {vdd} 115.000n {vdd} 115.100n 0 122.000n
+ 0 122.100n {vdd} 139.000n {vdd} 139.100n 0 146.000n 0 146.100n {vdd} 190.000n {vdd} 190.100n 0)
Vst STROBE GND PWL(0.000n 0 11.000n 0 11.100n {vdd} 20.000n {vdd} 20.100n 0 35.000n 0 35.100n {vdd} 44.000n {vdd} 44.100n 0 59.000n
+ 0 59.100n {vdd} 68.000n {vdd} 68.100n 0 83.000n 0 83.100n {vdd} 92.000n {vdd} 92.100n 0 107.000n 0 107.100n {vdd} 116.000n {vdd} 116.100n
+ 0 131.000n 0 131.100n {vdd} 140.000n {vdd} 140.100n 0 182.000n 0 182.100n {vdd} 191.000n {vdd} 191.100n 0)

.param vdd=3.3 pattern=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt


.control
set num_threads=1
option reltol=1e-5 vntol=1e-9
save v(strobe) v(vdd) v(outp) v(outn) v(x1.mp) v(x1.mn)

* Residue after a decision of each sign, and the load current at the strobe against a long lead
tran 10p 192.000n
meas tran supply find v(vdd) at=1n
let half_supply = supply / 2
set half_supply = "$&half_supply"
let master = v(x1.mp) - v(x1.mn)
let load = 2 * v(vdd) - v(x1.mp) - v(x1.mn)
meas tran reference find master at=35.000n
meas tran after_positive find master at=83.000n
meas tran after_negative find master at=131.000n
meas tran load_strobe find load at=35.000n
meas tran load_final find load at=182.000n
echo "regen reference $&reference"
echo "regen residue + $&after_positive"
echo "regen residue - $&after_negative"
echo "regen load $&load_strobe $&load_final"

* Static inputs from here on
alterparam pattern=0
reset
* reset brings the default tolerances back
option reltol=1e-5 vntol=1e-9
destroy all

* Decision at the two ends of the search range
set low = -0.02
set high = 0.02
foreach end $low $high
  let half = $end / 2
  let minus = -half
  alter vdp dc = $&half
  alter vdn dc = $&minus
  tran 10p 20.000n
  meas tran high_p find v(outp) at=19.000n
  meas tran high_n find v(outn) at=19.000n
  let decision = high_p - high_n
  if abs(decision) < $half_supply
    echo "regen void outputs equal at $end V"
  end
  echo "regen end $end $&decision"
  destroy all
end

* Trip point by bisection
repeat 19
  let middle = ($low + $high) / 2
  let half = middle / 2
  let minus = -half
  alter vdp dc = $&half
  alter vdn dc = $&minus
  set now = "$&middle"
  tran 10p 20.000n
  meas tran high_p find v(outp) at=19.000n
  meas tran high_n find v(outn) at=19.000n
  let decision = high_p - high_n
  if abs(decision) < $half_supply
    echo "regen void outputs equal at $now V"
  end
  if decision > 0
    set high = "$now"
  else
    set low = "$now"
  end
  destroy all
end
let trip = ($low + $high) / 2
let resolution = $high - $low
set trip = "$&trip"
echo "regen trip $&trip"
echo "regen resolution $&resolution"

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
    echo "regen void outputs equal at $input V from the trip point"
  end
  if last * $input > 0 and abs(last) >= 0.4
    if $input > 0
      meas tran crossing when master=0.4 rise=1 from=11.000n
    else
      meas tran crossing when master=-0.4 fall=1 from=11.000n
    end
    let delay = crossing - strobe_time
    echo "regen point $input $&delay $&sign"
  else
    echo "regen point $input miss $&sign"
  end
  echo "regen sampled $input $&sampled"
  destroy all
end
.endc

