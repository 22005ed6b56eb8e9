* ptap_ring cut short
.subckt ptap_ring VSS
