* Resistor array with a planted series resistor in group B
* The plant adds to R_B, so it must read back as -(plant / R_B) x 100 %, R_B counting the plant.
.subckt resistor_array A1 A2 B1 B2 VSS
Rplant B1 unit_b1 {plant}
Xunplanted A1 A2 unit_b1 B2 VSS resistor_array_unplanted
.ends
