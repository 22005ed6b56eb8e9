* slave_latch wiring capacitance, written by hand for tests/test_pairs.py
.subckt slave_latch CLK INP INN SB RB VDD VSS
C0 SB VSS 1.0f
C1 RB VSS 1.049f
C2 INP CLK 0.15f
C3 INN CLK 0.15f
C4 SB p1 0.5f
C5 RB p2 0.5f
C6 p1 VSS 0.8f
C7 p2 VSS 0.8f
C8 t VSS 0.6f
C9 SB VDD 1.86f
C10 RB VDD 1.86f
.ends
