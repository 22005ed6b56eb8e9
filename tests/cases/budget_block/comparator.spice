* comparator wiring capacitance, written by hand for tests/test_budget.py
.subckt comparator VDD VSS INP INN EN STROBE OUTP OUTN
C0 mn VSS 3.0f
C1 mp VSS 3.2f
C2 mn mp 1.1f
C3 eni VSS 1.0f
C4 eni mn 0.2f
C5 xslave_t VSS 2.5f
C6 x1 VSS 2.0f
C7 x2 VSS 2.0f
C8 rd VSS 0.5f
C9 mn net_1_2_3_4 0.4f
C10 net_1_2_3_4 VSS 0.3f
.ends
