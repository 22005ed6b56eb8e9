* The comparator, renamed comparator_unplanted, with a resistor from VDD to VSS for the idle current tests.
* The test replaces @RESISTANCE@. At tt_27 the cell draws 0.2 nA, so 320 Mohm (10.3 nA) takes the held current
* just past the 10 nA limit and 1000 Mohm (3.3 nA) leaves it below.
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
x0 VDD VSS INP INN EN STROBE OUTP OUTN comparator_unplanted
Rleak VDD VSS @RESISTANCE@
.ends
