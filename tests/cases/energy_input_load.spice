* Behavioural stand-in of the comparator for the energy bench tests, not a cell of the library.
* Only EN and STROBE are loaded, so the supply energy must read zero.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
Cen EN VSS {cload}
Cstrobe STROBE VSS {cload}
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends
