Comparator start-up bench
x1 VDD VSS INP INN EN STROBE OUTP OUTN comparator
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm CM 0 1.65
Vinn INN CM 0
Vinp INP CM {vin}
Ven EN 0 PULSE(0 {vdd} {start} {edge} {edge} {lead+hold-edge} {period})
Vst STROBE 0 PULSE(0 {vdd} {start+lead} {edge} {edge} {hold+release-edge} {period})

.param vdd=3.3
.param lead=9n hold=3.5n release=1n idle=5n
.param start=2n edge=0.1n vin=0.5m cycles=12 step_limit=0.1n

* Decisions at the usual rate from the operating point with EN low
.param period={lead+hold+release+edge+idle}
.csparam first_strobe={start+lead} hold={hold} period={period} cycles={cycles}
.csparam run_end={start+cycles*period} step_limit={step_limit}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.spice

.control
set num_threads=1
option reltol=1e-5
save v(x1.mp) v(x1.mn) v(x1.bg) v(outp) v(outn)

* Master difference and mirror gate at each strobe, and the decision as EN falls
foreach vin 0.0005 -0.0005
  alterparam vin=$vin
  reset
  tran 100p $&run_end 0 $&step_limit
  let master = v(x1.mp) - v(x1.mn)
  let cycle = 0
  while cycle < cycles
    let strobe_at = first_strobe + cycle * period
    let decide_at = strobe_at + hold
    meas tran sampled find master at=$&strobe_at
    meas tran gate find v(x1.bg) at=$&strobe_at
    meas tran high_p find v(outp) at=$&decide_at
    meas tran high_n find v(outn) at=$&decide_at
    let decision = high_p - high_n
    echo "startup $vin cycle $&cycle $&sampled $&gate $&decision"
    let cycle = cycle + 1
  end
  destroy all
end
.endc

.end
