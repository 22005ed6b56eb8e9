* Behavioural stand-in of the comparator for the energy bench tests, not a cell of the library.
* Each STROBE pulse charges cload from VDD and the falling STROBE discharges it into VSS.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
Scharge VDD TOP STROBE VSS charge
Sdischarge TOP VSS VSS STROBE discharge
Cload TOP VSS {cload}
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.model charge sw vt=2.3 ron=100 roff=1e12
.model discharge sw vt=-1.0 ron=100 roff=1e12
.ends
