* Behavioural stand-in of the comparator for the search tests, not a cell of the library.
* @OUTP@ and @OUTN@ are replaced by the test.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
Bp OUTP VSS V = @OUTP@
Bn OUTN VSS V = @OUTN@
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends
