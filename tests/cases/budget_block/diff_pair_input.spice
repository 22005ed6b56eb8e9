* diff_pair_input wiring capacitance, written by hand for tests/test_budget.py
.subckt diff_pair_input D1 D2 G1 G2 S VSS
C0 D1 VSS 1.5f
C1 D2 VSS 1.5f
.ends
