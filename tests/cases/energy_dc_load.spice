* Behavioural stand-in of the comparator for the energy bench tests, not a cell of the library.
* It draws iload from VDD in proportion to EN, so the charge is iload times the EN pulse width at half height.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
Bload VDD VSS I = {iload} * min(max(V(EN, VSS) / V(VDD, VSS), 0), 1)
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends
