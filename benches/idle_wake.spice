Comparator wake bench
x1 VDD VSS INP INN EN STROBE OUTP OUTN comparator
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm CM 0 1.65
Vinn INN CM 0
Vinp INP CM {vin}
* EN and STROBE each add the lone decision before the idle to the train after it
Ven EN ENW PULSE(0 {vdd} {start} {edge} {edge} {lead+hold-edge} 1)
Venw ENW 0 PULSE(0 {vdd} {wake} {edge} {edge} {lead+hold-edge} {period})
Vst STROBE STW PULSE(0 {vdd} {start+lead} {edge} {edge} {hold+release-edge} 1)
Vstw STW 0 PULSE(0 {vdd} {wake+lead} {edge} {edge} {hold+release-edge} {period})

.param vdd=3.3
.param lead=9n hold=3.5n release=1n idle=5n
.param start=2n edge=0.1n vin=1m pause=10u cycles=8 step_limit=0.1n

* One decision, EN low for pause, then cycles decisions at the usual rate
.param period={lead+hold+release+edge+idle}
.param wake={start+lead+hold+edge+pause}
.csparam wake_at={wake} first_strobe={wake+lead} hold={hold} period={period} cycles={cycles}
.csparam run_end={wake+cycles*period} step_limit={step_limit}

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.spice

.control
set num_threads=1
option reltol=1e-5
save v(x1.mp) v(x1.mn) v(x1.bg) v(outp) v(outn)

* Master difference and mirror gate at each strobe after the idle, and the decision as EN falls
foreach vin 0.001 -0.001
  alterparam vin=$vin
  reset
  tran 100p $&run_end 0 $&step_limit
  let master = v(x1.mp) - v(x1.mn)
  meas tran gate find v(x1.bg) at=$&wake_at
  echo "wake $vin idle $&gate"
  let cycle = 0
  while cycle < cycles
    let strobe_at = first_strobe + cycle * period
    let decide_at = strobe_at + hold
    meas tran sampled find master at=$&strobe_at
    meas tran gate find v(x1.bg) at=$&strobe_at
    meas tran high_p find v(outp) at=$&decide_at
    meas tran high_n find v(outn) at=$&decide_at
    let decision = high_p - high_n
    echo "wake $vin cycle $&cycle $&sampled $&gate $&decision"
    let cycle = cycle + 1
  end
  destroy all
end
.endc

.end
