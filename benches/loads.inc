* next-stage loads: a diode-connected hv device and 1 pF on each output
* Sink loads return to their own supply VLOAD, which the deck sets, so I(VDD) carries
* only the macro and its sources.

XLK0 VLOAD lk0 lk0 VLOAD sg13_hv_pmos w=4u l=1u
XLK1 VLOAD lk1 lk1 VLOAD sg13_hv_pmos w=4u l=1u
XLK2 VLOAD lk2 lk2 VLOAD sg13_hv_pmos w=4u l=1u
XLK3 VLOAD lk3 lk3 VLOAD sg13_hv_pmos w=4u l=1u
VK0 lk0 ISNK0 0
VK1 lk1 ISNK1 0
VK2 lk2 ISNK2 0
VK3 lk3 ISNK3 0
CK0 ISNK0 0 1p
CK1 ISNK1 0 1p
CK2 ISNK2 0 1p
CK3 ISNK3 0 1p

XLS0 ls0 ls0 0 0 sg13_hv_nmos w=2u l=1u
XLS1 ls1 ls1 0 0 sg13_hv_nmos w=2u l=1u
XLS2 ls2 ls2 0 0 sg13_hv_nmos w=2u l=1u
XLS3 ls3 ls3 0 0 sg13_hv_nmos w=2u l=1u
VS0 ISRC0 ls0 0
VS1 ISRC1 ls1 0
VS2 ISRC2 ls2 0
VS3 ISRC3 ls3 0
CS0 ISRC0 0 1p
CS1 ISRC1 0 1p
CS2 ISRC2 0 1p
CS3 ISRC3 0 1p
