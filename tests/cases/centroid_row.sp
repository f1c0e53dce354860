* centroid_row: three series stacks on one gate line, for the centroid check tests

.subckt centroid_row OUT0 OUT1 REF VG VSS
XMRA REF VG nrm VSS sg13_hv_nmos w=2u l=0.5u
XMRB nrm VG VSS VSS sg13_hv_nmos w=2u l=0.5u
XM0A OUT0 VG n0m VSS sg13_hv_nmos w=2u l=0.5u
XM0B n0m VG VSS VSS sg13_hv_nmos w=2u l=0.5u
XM1A OUT1 VG n1m VSS sg13_hv_nmos
+ w=2u l=0.5u
XM1B n1m VG VSS VSS sg13_hv_nmos w=2u l=0.5u ; each half two parallel 1u fingers
XMD0 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends centroid_row
