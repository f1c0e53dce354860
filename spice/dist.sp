* dist: cascoded mirror array

.subckt dist IREF VBP VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD VSS

* PMOS reference, M1 gate on M2 drain (IREF is VBP)
XMP1R pr VBP VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; 98 um2 at gm/I near 8 gives 0.5 % pair sigma
XMP2R VBP VBPC pr VDD sg13_hv_pmos w=40u l=1u ng=4 ; weak inversion, V_DSsat near 0.12 V

* PMOS sources
XMP1S0 ps0 VBP VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; as XMP1R
XMP2S0 ISRC0 VBPC ps0 VDD sg13_hv_pmos w=40u l=1u ng=4 ; as XMP2R
XMP1S1 ps1 VBP VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; as XMP1R
XMP2S1 ISRC1 VBPC ps1 VDD sg13_hv_pmos w=40u l=1u ng=4 ; as XMP2R
XMP1S2 ps2 VBP VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; as XMP1R
XMP2S2 ISRC2 VBPC ps2 VDD sg13_hv_pmos w=40u l=1u ng=4 ; as XMP2R
XMP1S3 ps3 VBP VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; as XMP1R
XMP2S3 ISRC3 VBPC ps3 VDD sg13_hv_pmos w=40u l=1u ng=4 ; as XMP2R

* PMOS copy into the NMOS reference
XMP1C pc VBP VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; as XMP1R
XMP2C VBN VBPC pc VDD sg13_hv_pmos w=40u l=1u ng=4 ; as XMP2R

* NMOS reference, M1 gate on M2 drain
XMN2R VBN VBNC nr VSS sg13_hv_nmos w=10u l=1u ng=2 ; weak inversion, V_DSsat near 0.1 V
XMN1R nr VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; 128 um2 gives 0.65 % pair sigma at 0.4 pF a gate

* NMOS sinks
XMN2S0 ISNK0 VBNC ns0 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S0 ns0 VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; as XMN1R
XMN2S1 ISNK1 VBNC ns1 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S1 ns1 VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; as XMN1R
XMN2S2 ISNK2 VBNC ns2 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S2 ns2 VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; as XMN1R
XMN2S3 ISNK3 VBNC ns3 VSS sg13_hv_nmos w=10u l=1u ng=2 ; as XMN2R
XMN1S3 ns3 VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; as XMN1R

* array end dummies, off and off the gate lines
XMPD0 VDD VDD VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; same as the mirror device beside it
XMPD1 VDD VDD VDD VDD sg13_hv_pmos w=28u l=3.5u ng=2 ; same as the mirror device beside it
XMND0 VSS VSS VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; same as the mirror device beside it
XMND1 VSS VSS VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; same as the mirror device beside it

* park the mirror gates asleep
XMOFFP VBP EN_H VDD VDD sg13_hv_pmos w=2u l=0.5u ; clears the gate line well within a sleep
XMOFFN VBN ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ; same for VBN

.ends dist
