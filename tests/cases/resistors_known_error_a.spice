* Resistor array with a planted series resistor in group A
* The plant adds to R_A, so it must read back as +(plant / R_B) x 100 %.
.subckt resistor_array A1 A2 B1 B2 VSS
Rplant A1 unit_a1 {plant}
Xunplanted unit_a1 A2 B1 B2 VSS resistor_array_unplanted
.ends
