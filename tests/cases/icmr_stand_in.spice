* Behavioural stand-in of the comparator for the common-mode tests, not a cell of the library.
* The test replaces @LOW@ and @HIGH@ with the window, and @OUTSIDE_P@ and @OUTSIDE_N@ with the outputs
* outside it. Inside the window OUTP and OUTN follow the sign of INP - INN, a full supply apart.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
* Window on the common mode, with 1 uV of slack for the solver at the rails
Bwin INSIDE VSS V = ((v(inp) + v(inn)) / 2 >= @LOW@ - 1e-6 && (v(inp) + v(inn)) / 2 <= @HIGH@ + 1e-6) ? 1 : 0
Bp OUTP VSS V = v(inside) > 0.5 ? (v(inp) > v(inn) ? v(vdd) : 0) : (@OUTSIDE_P@)
Bn OUTN VSS V = v(inside) > 0.5 ? (v(inp) > v(inn) ? 0 : v(vdd)) : (@OUTSIDE_N@)
Rwin INSIDE VSS 1meg
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends
