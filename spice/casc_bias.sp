* casc_bias: wide-swing cascode gate bias

.subckt casc_bias VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS

* NMOS cascode gate: sink M2 copy, margin resistor, triode copy of the sink M1
XMN2C VBNC VBNC nc0 VSS sg13_hv_nmos w=5u l=1u ; one finger of the sink M2 at 2.5 uA, its own density
* 30 units of the ladder's 3.87 kOhm give V_m of 290 mV as a resistor ratio times VREF
XRN1 nc0 nc1 VSS rppd w=0.5u l=7.35u b=0
XRN2 nc1 nc2 VSS rppd w=0.5u l=7.35u b=0
XRN3 nc2 nc3 VSS rppd w=0.5u l=7.35u b=0
XRN4 nc3 nc4 VSS rppd w=0.5u l=7.35u b=0
XRN5 nc4 nc5 VSS rppd w=0.5u l=7.35u b=0
XRN6 nc5 nc6 VSS rppd w=0.5u l=7.35u b=0
XRN7 nc6 nc7 VSS rppd w=0.5u l=7.35u b=0
XRN8 nc7 nc8 VSS rppd w=0.5u l=7.35u b=0
XRN9 nc8 nc9 VSS rppd w=0.5u l=7.35u b=0
XRN10 nc9 nc10 VSS rppd w=0.5u l=7.35u b=0
XRN11 nc10 nc11 VSS rppd w=0.5u l=7.35u b=0
XRN12 nc11 nc12 VSS rppd w=0.5u l=7.35u b=0
XRN13 nc12 nc13 VSS rppd w=0.5u l=7.35u b=0
XRN14 nc13 nc14 VSS rppd w=0.5u l=7.35u b=0
XRN15 nc14 nc15 VSS rppd w=0.5u l=7.35u b=0
XRN16 nc15 nc16 VSS rppd w=0.5u l=7.35u b=0
XRN17 nc16 nc17 VSS rppd w=0.5u l=7.35u b=0
XRN18 nc17 nc18 VSS rppd w=0.5u l=7.35u b=0
XRN19 nc18 nc19 VSS rppd w=0.5u l=7.35u b=0
XRN20 nc19 nc20 VSS rppd w=0.5u l=7.35u b=0
XRN21 nc20 nc21 VSS rppd w=0.5u l=7.35u b=0
XRN22 nc21 nc22 VSS rppd w=0.5u l=7.35u b=0
XRN23 nc22 nc23 VSS rppd w=0.5u l=7.35u b=0
XRN24 nc23 nc24 VSS rppd w=0.5u l=7.35u b=0
XRN25 nc24 nc25 VSS rppd w=0.5u l=7.35u b=0
XRN26 nc25 nc26 VSS rppd w=0.5u l=7.35u b=0
XRN27 nc26 nc27 VSS rppd w=0.5u l=7.35u b=0
XRN28 nc27 nc28 VSS rppd w=0.5u l=7.35u b=0
XRN29 nc28 nc29 VSS rppd w=0.5u l=7.35u b=0
XRN30 nc29 nm VSS rppd w=0.5u l=7.35u b=0
XMN1CA nm VBN nmm VSS sg13_hv_nmos w=4.4u l=8u ng=2 ; 0.91 of the sink M1 density, so it works in triode
XMN1CB nmm VBN VSS VSS sg13_hv_nmos w=4.4u l=8u ng=2 ; as XMN1CA

* its 2.5 uA, taken from VBN so that the replica and its feed rise together at a wake
XMNSA nsp VBN nsm VSS sg13_hv_nmos w=4u l=8u ng=2 ; half the sink M1
XMNSB nsm VBN VSS VSS sg13_hv_nmos w=4u l=8u ng=2 ; as XMNSA
XMPDA nsp nsp pdm VDD sg13_hv_pmos w=7u l=3.5u ng=2 ; half the source M1
XMPDB pdm nsp VDD VDD sg13_hv_pmos w=7u l=3.5u ng=2 ; as XMPDA
XMPFA VBNC nsp pfm VDD sg13_hv_pmos w=7u l=3.5u ng=2 ; as XMPDA
XMPFB pfm nsp VDD VDD sg13_hv_pmos w=7u l=3.5u ng=2 ; as XMPDA

* Pull VBNC down during the kick, because the replica alone brings it down from its parked
* VDD at only a tenth of its current. The kick stops one V_GS above VSS, which leaves VBNC
* near its final value; pulled to VSS it fell to about 0.5 V, and the feed then had to charge
* XMCN back up while the sinks were starved.
XMNKD nm nm nk VSS sg13_hv_nmos w=1u l=1u ; a diode at well under 1 uA, about one V_GS2
XMNK nk KICK VSS VSS sg13_hv_nmos w=1u l=1u ; a few kOhm on, small beside the 116 kOhm margin resistor

* Hold VBNC to VSS at high frequency, because the column is about 140 kOhm at 1 MHz.
XMCN VSS VBNC VSS VSS sg13_hv_nmos w=3u l=10u ; about 0.13 pF, for a VBNC ripple under 3 % of VDD's at 1 MHz

* PMOS cascode gate, the mirror image
XMP2C VBPC VBPC pc0 VDD sg13_hv_pmos w=5u l=1u ; one finger of the source M2 at 2.5 uA
* 24 units, V_m of 232 mV
* The string lies in the VDD well, so that its body capacitance follows VDD as VBPC does.
XRP1 pc0 pc1 VDD rppd w=0.5u l=7.35u b=0
XRP2 pc1 pc2 VDD rppd w=0.5u l=7.35u b=0
XRP3 pc2 pc3 VDD rppd w=0.5u l=7.35u b=0
XRP4 pc3 pc4 VDD rppd w=0.5u l=7.35u b=0
XRP5 pc4 pc5 VDD rppd w=0.5u l=7.35u b=0
XRP6 pc5 pc6 VDD rppd w=0.5u l=7.35u b=0
XRP7 pc6 pc7 VDD rppd w=0.5u l=7.35u b=0
XRP8 pc7 pc8 VDD rppd w=0.5u l=7.35u b=0
XRP9 pc8 pc9 VDD rppd w=0.5u l=7.35u b=0
XRP10 pc9 pc10 VDD rppd w=0.5u l=7.35u b=0
XRP11 pc10 pc11 VDD rppd w=0.5u l=7.35u b=0
XRP12 pc11 pc12 VDD rppd w=0.5u l=7.35u b=0
XRP13 pc12 pc13 VDD rppd w=0.5u l=7.35u b=0
XRP14 pc13 pc14 VDD rppd w=0.5u l=7.35u b=0
XRP15 pc14 pc15 VDD rppd w=0.5u l=7.35u b=0
XRP16 pc15 pc16 VDD rppd w=0.5u l=7.35u b=0
XRP17 pc16 pc17 VDD rppd w=0.5u l=7.35u b=0
XRP18 pc17 pc18 VDD rppd w=0.5u l=7.35u b=0
XRP19 pc18 pc19 VDD rppd w=0.5u l=7.35u b=0
XRP20 pc19 pc20 VDD rppd w=0.5u l=7.35u b=0
XRP21 pc20 pc21 VDD rppd w=0.5u l=7.35u b=0
XRP22 pc21 pc22 VDD rppd w=0.5u l=7.35u b=0
XRP23 pc22 pc23 VDD rppd w=0.5u l=7.35u b=0
XRP24 pc23 pm VDD rppd w=0.5u l=7.35u b=0
XMP1CA pm VBP pmm VDD sg13_hv_pmos w=7.7u l=3.5u ng=2 ; 0.91 of the source M1 density
XMP1CB pmm VBP VDD VDD sg13_hv_pmos w=7.7u l=3.5u ng=2 ; as XMP1CA

* its 2.5 uA, taken from VBP
XMPSA psn VBP psm VDD sg13_hv_pmos w=7u l=3.5u ng=2 ; half the source M1
XMPSB psm VBP VDD VDD sg13_hv_pmos w=7u l=3.5u ng=2 ; as XMPSA
XMNDA psn psn ndm VSS sg13_hv_nmos w=4u l=8u ng=2 ; half the sink M1
XMNDB ndm psn VSS VSS sg13_hv_nmos w=4u l=8u ng=2 ; as XMNDA
XMNFA VBPC psn nfm VSS sg13_hv_nmos w=4u l=8u ng=2 ; as XMNDA
XMNFB nfm psn VSS VSS sg13_hv_nmos w=4u l=8u ng=2 ; as XMNDA

* kick on VBPC
XMSUK VBPC KICK VSS VSS sg13_hv_nmos w=1u l=2u ; KICK's load, holds VBPC at VSS through the kick

* Hold VBPC to VDD at high frequency, the mirror image of XMCN
XMCP VDD VBPC VDD VDD sg13_hv_pmos w=14u l=10u ng=2 ; about 0.6 pF, for a VBPC ripple under 3 % of VDD's at 1 MHz

* row end dummies
* LVS drops shorted dummies on both sides, so these only keep the schematic true to the drawing.
XDNC1 VSS VSS VSS VSS sg13_hv_nmos w=2.2u l=8u ; one finger of XMN1CA
XDNC2 VSS VSS VSS VSS sg13_hv_nmos w=2.2u l=8u ; as XDNC1
XDNS1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ; one finger of XMNSA
XDNS2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ; as XDNS1
XDND1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ; as XDNS1
XDND2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ; as XDNS1
XDNF1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ; as XDNS1
XDNF2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=8u ; as XDNS1
XDN2C1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=1u ; as XMN2C
XDN2C2 VSS VSS VSS VSS sg13_hv_nmos w=5u l=1u ; as XMN2C
XDPC1 VDD VDD VDD VDD sg13_hv_pmos w=3.85u l=3.5u ; one finger of XMP1CA
XDPC2 VDD VDD VDD VDD sg13_hv_pmos w=3.85u l=3.5u ; as XDPC1
XDPS1 VDD VDD VDD VDD sg13_hv_pmos w=3.5u l=3.5u ; one finger of XMPSA
XDPS2 VDD VDD VDD VDD sg13_hv_pmos w=3.5u l=3.5u ; as XDPS1
XDPD1 VDD VDD VDD VDD sg13_hv_pmos w=3.5u l=3.5u ; as XDPS1
XDPD2 VDD VDD VDD VDD sg13_hv_pmos w=3.5u l=3.5u ; as XDPS1
XDPF1 VDD VDD VDD VDD sg13_hv_pmos w=3.5u l=3.5u ; as XDPS1
XDPF2 VDD VDD VDD VDD sg13_hv_pmos w=3.5u l=3.5u ; as XDPS1
XDP2C1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=1u ; as XMP2C
XDP2C2 VDD VDD VDD VDD sg13_hv_pmos w=5u l=1u ; as XMP2C
XRD1 VSS VSS VSS rppd w=0.5u l=7.35u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=7.35u b=0
XRD3 VDD VDD VDD rppd w=0.5u l=7.35u b=0
XRD4 VDD VDD VDD rppd w=0.5u l=7.35u b=0

* park the cascode gates on their conducting rails asleep
XMOFFN VBNC EN_H VDD VDD sg13_hv_pmos w=2u l=0.5u ; clears the cascode gate line well within a sleep
XMOFFP VBPC ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ; same for VBPC

.ends casc_bias
