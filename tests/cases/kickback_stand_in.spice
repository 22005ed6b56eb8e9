* Behavioural stand-in of the comparator for the kickback tests, not a cell of the library.
* The test replaces @PIN@ with INP or INN, @CURRENT@ with the current that the pin sinks (negative when it
* sources) and @START@ with the start of the pulse. The pulse is flat for 2 ns between 100 ps ramps.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
Ikick @PIN@ VSS PULSE(0 @CURRENT@ @START@ 100p 100p 2n)
Bp OUTP VSS V = v(inp) > v(inn) ? v(vdd) : 0
Bn OUTN VSS V = v(inp) > v(inn) ? 0 : v(vdd)
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends
