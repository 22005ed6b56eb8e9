* Mirror with a planted output current
* The plant draws plant_out from OUT beside the mirror, so +0.8u must read back as +1 % and -0.8u as -1 %.
.subckt current_mirror REF OUT G S VSS
Iplant OUT S {plant_out}
Xunplanted REF OUT G S VSS current_mirror_unplanted
.ends
