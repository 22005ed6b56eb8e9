* Latch pair with planted gate offsets
* Each plant raises one group's gate above the other drain, so +1m on the D1 group must read back as +1 mV and +1m on the D2 group as -1 mV.
.subckt latch_pair D1 D2 S VSS
Vplant1 gate1 D2 {plant_d1}
Vplant2 gate2 D1 {plant_d2}
Xunplanted D1 D2 S VSS gate1 gate2 latch_pair_unplanted
.ends
