* resistor_array_bias wiring capacitance, written by hand for tests/test_budget.py
.subckt resistor_array_bias A1 A2 VSS
C0 A2 VSS 0.2f
.ends
