* Pair with planted gate offsets
* Each plant is V(pin) - V(gate), so +1m on G1 must read back as +1 mV and +1m on G2 as -1 mV.
.subckt diff_pair D1 D2 G1 G2 S VSS
Vplant1 G1 gate1 {plant_g1}
Vplant2 G2 gate2 {plant_g2}
Xunplanted D1 D2 gate1 gate2 S VSS diff_pair_unplanted
.ends
