* latch_pair wiring capacitance, written by hand for tests/test_budget.py
.subckt latch_pair D1 D2 S VSS
C0 D1 D2 0.9f
C1 D1 inner 0.3f
.ends
