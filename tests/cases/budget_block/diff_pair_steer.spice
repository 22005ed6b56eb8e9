* diff_pair_steer wiring capacitance, written by hand for tests/test_budget.py
.subckt diff_pair_steer D1 D2 G1 G2 S VSS
.ends
