* current_mirror_tail wiring capacitance, written by hand for tests/test_budget.py
.subckt current_mirror_tail REF OUT G S VSS
.ends
