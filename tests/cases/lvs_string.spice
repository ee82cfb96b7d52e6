* a string of three equal resistors, a string broken by a port and a transistor, and two unequal ones
.subckt lvs_string A B C D E VSS
XR1 A n1 VSS rppd w=10u l=2u $ a reason beside the size
XR2 n1 n2 VSS rppd w=10u l=2u
XR3 n2 B VSS rppd w=10u l=2u
XR4 C D VSS rppd w=10u l=2u
XR5 D n3 VSS rppd w=10u l=2u
XR6 n3 VSS VSS rppd w=5u l=2u
XR7 E n4 VSS rppd w=10u l=2u
XR8 n4 VSS VSS rppd w=5u l=3u
XM1 n3 A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lvs_string
