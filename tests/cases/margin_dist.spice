* dist, extracted by Magic
* Stand-in for the margin bench's tests: every mirror half and cascode in two fingers, some
* drawn with drain and source swapped, the sources on the filtered gate line.
.subckt dist VBP VBPF VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD VSS
X0 ns0 VBNC ISNK0 VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 ISNK0 VBNC ns0 VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 ns0m VBN ns0 VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X3 ns0 VBN ns0m VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X4 VSS VBN ns0m VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X5 ns0m VBN VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X6 ISNK1 VBNC ns1 VSS sg13_hv_nmos w=5u l=1u
X7 ns1 VBNC ISNK1 VSS sg13_hv_nmos w=5u l=1u
X8 ns1 VBN ns1m VSS sg13_hv_nmos w=4u l=8u
X9 ns1 VBN ns1m VSS sg13_hv_nmos w=4u l=8u
X10 ns1m VBN VSS VSS sg13_hv_nmos w=4u l=8u
X11 VSS VBN ns1m VSS sg13_hv_nmos w=4u l=8u
X12 ISNK2 VBNC ns2 VSS sg13_hv_nmos w=5u l=1u
X13 ISNK2 VBNC ns2 VSS sg13_hv_nmos w=5u l=1u
X14 ns2 VBN ns2m VSS sg13_hv_nmos w=4u l=8u
X15 ns2m VBN ns2 VSS sg13_hv_nmos w=4u l=8u
X16 ns2m VBN VSS VSS sg13_hv_nmos w=4u l=8u
X17 ns2m VBN VSS VSS sg13_hv_nmos w=4u l=8u
X18 ISNK3 VBNC ns3 VSS sg13_hv_nmos w=5u l=1u
X19 ISNK3 VBNC ns3 VSS sg13_hv_nmos w=5u l=1u
X20 ns3 VBN ns3m VSS sg13_hv_nmos w=4u l=8u
X21 ns3 VBN ns3m VSS sg13_hv_nmos w=4u l=8u
X22 ns3m VBN VSS VSS sg13_hv_nmos w=4u l=8u
X23 ns3m VBN VSS VSS sg13_hv_nmos w=4u l=8u
X24 nr VBNC VBN VSS sg13_hv_nmos w=5u l=1u
X25 VBN VBNC nr VSS sg13_hv_nmos w=5u l=1u
X26 nr VBN nrm VSS sg13_hv_nmos w=4u l=8u
X27 nrm VBN nr VSS sg13_hv_nmos w=4u l=8u
X28 nrm VBN VSS VSS sg13_hv_nmos w=4u l=8u
X29 VSS VBN nrm VSS sg13_hv_nmos w=4u l=8u
X30 ps0 VBPC ISRC0 VDD sg13_hv_pmos
+ ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X31 ISRC0 VBPC ps0 VDD sg13_hv_pmos w=5u l=1u
X32 ps0m VBPF ps0 VDD sg13_hv_pmos w=7u l=3.5u
X33 ps0 VBPF ps0m VDD sg13_hv_pmos w=7u l=3.5u
X34 VDD VBPF ps0m VDD sg13_hv_pmos w=7u l=3.5u
X35 ps0m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X36 ISRC1 VBPC ps1 VDD sg13_hv_pmos w=5u l=1u
X37 ISRC1 VBPC ps1 VDD sg13_hv_pmos w=5u l=1u
X38 ps1 VBPF ps1m VDD sg13_hv_pmos w=7u l=3.5u
X39 ps1 VBPF ps1m VDD sg13_hv_pmos w=7u l=3.5u
X40 ps1m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X41 ps1m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X42 ISRC2 VBPC ps2 VDD sg13_hv_pmos w=5u l=1u
X43 ISRC2 VBPC ps2 VDD sg13_hv_pmos w=5u l=1u
X44 ps2 VBPF ps2m VDD sg13_hv_pmos w=7u l=3.5u
X45 ps2 VBPF ps2m VDD sg13_hv_pmos w=7u l=3.5u
X46 ps2m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X47 ps2m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X48 ISRC3 VBPC ps3 VDD sg13_hv_pmos w=5u l=1u
X49 ISRC3 VBPC ps3 VDD sg13_hv_pmos w=5u l=1u
X50 ps3 VBPF ps3m VDD sg13_hv_pmos w=7u l=3.5u
X51 ps3 VBPF ps3m VDD sg13_hv_pmos w=7u l=3.5u
X52 ps3m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X53 ps3m VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X54 VBP VBPC pr VDD sg13_hv_pmos w=5u l=1u
X55 pr VBPC VBP VDD sg13_hv_pmos w=5u l=1u
X56 pr VBP prm VDD sg13_hv_pmos w=7u l=3.5u
X57 prm VBP pr VDD sg13_hv_pmos w=7u l=3.5u
X58 prm VBP VDD VDD sg13_hv_pmos w=7u l=3.5u
X59 VDD VBP prm VDD sg13_hv_pmos w=7u l=3.5u
X60 VBN VBPC pc VDD sg13_hv_pmos w=5u l=1u
X61 pc VBPC VBN VDD sg13_hv_pmos w=5u l=1u
X62 pc VBPF pcm VDD sg13_hv_pmos w=7u l=3.5u
X63 pcm VBPF pc VDD sg13_hv_pmos w=7u l=3.5u
X64 pcm VBPF VDD VDD sg13_hv_pmos w=7u l=3.5u
X65 VDD VBPF pcm VDD sg13_hv_pmos w=7u l=3.5u
X66 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u
X67 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u
X68 VDD EN_H VBP VDD sg13_hv_pmos w=2u l=0.5u
X69 VSS ENB_H VBN VSS sg13_hv_nmos w=2u l=0.5u
Cw0 VBN VSS 1.2e-13
Cw1 VBNC VSS 3.4e-14
.ends dist
