* one sweep VSW drives every output, each its distance from its own rail

VSW sweep 0 1.65
ESRC src_level 0 VDD sweep 1
VK0 ISNK0 sweep 0
VK1 ISNK1 sweep 0
VK2 ISNK2 sweep 0
VK3 ISNK3 sweep 0
VS0 ISRC0 src_level 0
VS1 ISRC1 src_level 0
VS2 ISRC2 src_level 0
VS3 ISRC3 src_level 0
