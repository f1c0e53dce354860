* outputs held at half supply through their own ammeters

VK0 ISNK0 0 {vdd/2}
VK1 ISNK1 0 {vdd/2}
VK2 ISNK2 0 {vdd/2}
VK3 ISNK3 0 {vdd/2}
VS0 ISRC0 0 {vdd/2}
VS1 ISRC1 0 {vdd/2}
VS2 ISRC2 0 {vdd/2}
VS3 ISRC3 0 {vdd/2}
