* resistor_array_load wiring capacitance, written by hand for tests/test_budget.py
.subckt resistor_array_load A1 A2 B1 B2 VSS
C0 A2 VSS 0.5f
.ends
