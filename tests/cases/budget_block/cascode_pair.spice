* cascode_pair wiring capacitance, written by hand for tests/test_budget.py
.subckt cascode_pair D1 D2 G S1 S2 VSS
C0 D1 VSS 1.0f
C1 D2 VSS 1.0f
C2 G VSS 0.6f
.ends
