* ptap_ring with a port that the layout lacks
.subckt ptap_ring VSS VDD
.ends
