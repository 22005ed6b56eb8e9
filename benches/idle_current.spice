Comparator idle current bench
x1 VDD VSS INP INN EN STROBE OUTP OUTN comparator
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm CM 0 1.65
Vinn INN CM 0
Vinp INP 0 DC {level} PWL(0 {1.65+vin} {settle} {1.65+vin} {settle+edge} {level})
Ven EN 0 PULSE(0 {vdd} {start} {edge} {edge} {lead+hold-edge} 1)
Vst STROBE 0 PULSE(0 {vdd} {start+lead} {edge} {edge} {hold+release-edge} 1)

.param vdd=3.3
.param lead=9n hold=3.5n release=1n idle=5n
.param start=2n edge=0.1n vin=1m level=1.65 pause=10u step_limit=1n

* EN is low from fall on, and INP moves to its idle level 1 ns later
.param fall={start+lead+hold+edge}
.param settle={fall+1n}
.csparam decide_at={fall-edge} run_end={fall+pause} average_from={fall+pause-1u} step_limit={step_limit}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.spice

.control
set num_threads=1
option reltol=1e-4
save vdd#branch v(outp) v(outn)

* Supply current at each idle level, from .op and after a decision and a long idle. The .op leaves the
* SR latch where the solver puts it, which can be its metastable point, so OUTP - OUTN is printed with it.
foreach level 0 1.65 3.3
  alterparam level=$level
  reset
  op
  let supply = -i(vdd)
  let outputs = v(outp) - v(outn)
  echo "idle op $level $&supply $&outputs"
  destroy all

  tran 100p $&run_end 0 $&step_limit
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  let decision = high_p - high_n
  echo "idle decision $level $&decision"
  let supply = -i(vdd)
  meas tran held avg supply from=$&average_from to=$&run_end
  echo "idle hold $level $&held"
  destroy all
end
.endc

.end
