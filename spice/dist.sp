* dist: cascoded mirror array

.subckt dist VBP VBPF VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD VSS

* PMOS reference, M1 gate on M2 drain, fed by the V-to-I pass device
XMP1RA pr VBP prm VDD sg13_hv_pmos w=14u l=3.5u ; two in series, 98 um2 at twice the V_ov of one 28u/3.5u
XMP1RB prm VBP VDD VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP2R VBP VBPC pr VDD sg13_hv_pmos w=10u l=1u ng=2 ; moderate inversion, sized as the source cascodes so that XMP1RA sits at their V_DS

* PMOS sources, gates on VBPF
* VBPF is the filtered line from gate_filter, on a guarded line of its own in the layout
XMP1S0A ps0 VBPF ps0m VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP1S0B ps0m VBPF VDD VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP2S0 ISRC0 VBPC ps0 VDD sg13_hv_pmos w=10u l=1u ng=2 ; small drain, so that the output couples little to the VDD well
XMP1S1A ps1 VBPF ps1m VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP1S1B ps1m VBPF VDD VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP2S1 ISRC1 VBPC ps1 VDD sg13_hv_pmos w=10u l=1u ng=2 ; as XMP2S0
XMP1S2A ps2 VBPF ps2m VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP1S2B ps2m VBPF VDD VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP2S2 ISRC2 VBPC ps2 VDD sg13_hv_pmos w=10u l=1u ng=2 ; as XMP2S0
XMP1S3A ps3 VBPF ps3m VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP1S3B ps3m VBPF VDD VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP2S3 ISRC3 VBPC ps3 VDD sg13_hv_pmos w=10u l=1u ng=2 ; as XMP2S0

* PMOS copy into the NMOS reference, gates on VBPF
XMP1CA pc VBPF pcm VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP1CB pcm VBPF VDD VDD sg13_hv_pmos w=14u l=3.5u ; as XMP1RA
XMP2C VBN VBPC pc VDD sg13_hv_pmos w=4u l=0.5u ; 0.4 of the drain junction of a 10u/1u on VBN, its V_SG within 25 mV under the source cascodes'

* NMOS reference, M1 gate on M2 drain
XMN2R VBN VBNC nr VSS sg13_hv_nmos w=10u l=1u ng=2 ; weak inversion, V_DSsat near 0.14 V
XMN1RA nr VBN nrm VSS sg13_hv_nmos w=8u l=8u ; two in series, 128 um2 at twice the V_ov of one 16u/8u
XMN1RB nrm VBN VSS VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA

* NMOS sinks
XMN2S0 ISNK0 VBNC ns0 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S0A ns0 VBN ns0m VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN1S0B ns0m VBN VSS VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN2S1 ISNK1 VBNC ns1 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S1A ns1 VBN ns1m VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN1S1B ns1m VBN VSS VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN2S2 ISNK2 VBNC ns2 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S2A ns2 VBN ns2m VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN1S2B ns2m VBN VSS VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN2S3 ISNK3 VBNC ns3 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S3A ns3 VBN ns3m VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA
XMN1S3B ns3m VBN VSS VSS sg13_hv_nmos w=8u l=8u ; as XMN1RA

* row end dummies, off and off the gate lines
XMPD0 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u ; one finger of the PMOS mirror halves
XMPD1 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u ; one finger of the PMOS mirror halves
XMPD2 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u ; one finger of the PMOS mirror halves
XMPD3 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u ; one finger of the PMOS mirror halves
XMND0 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u ; one finger of the NMOS mirror halves
XMND1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u ; one finger of the NMOS mirror halves
XMND2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u ; one finger of the NMOS mirror halves
XMND3 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u ; one finger of the NMOS mirror halves
XMP2D0 VDD VDD VDD VDD sg13_hv_pmos w=5u l=1u ; one finger of the PMOS cascodes
XMP2D1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=1u ; one finger of the PMOS cascodes
XMN2D0 VSS VSS VSS VSS sg13_hv_nmos w=5u l=1u ; one finger of the NMOS cascodes
XMN2D1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=1u ; one finger of the NMOS cascodes

* park the mirror gates asleep
XMOFFP VBP EN_H VDD VDD sg13_hv_pmos w=2u l=0.5u ; clears the gate line well within a sleep
XMOFFN VBN ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ; same for VBN

.ends dist
