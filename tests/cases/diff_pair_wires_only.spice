* diff_pair ports without devices
.subckt diff_pair D1 D2 G1 G2 S VSS
.ends
