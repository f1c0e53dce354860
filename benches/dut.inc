* wattle-bias under test with its reference and trim pins

.include spice/wattle_core.sp
.include spice/wattle_bias.sp

XDUT VDD 0 VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE wattle_bias

* AWAKE into the sequencer's pin and its wire
CAWAKE AWAKE 0 20f

* reference, 1.2 V behind 20 kOhm and 1 pF
VREFS vref_src 0 1.2
RREF vref_src VREF 20k
CREF VREF 0 1p

* trim pins from the code, driven from VDDD, each behind 1 kOhm
ETR0 trim_src0 0 VDDD 0 {floor(code)-2*floor(code/2)}
ETR1 trim_src1 0 VDDD 0 {floor(code/2)-2*floor(code/4)}
ETR2 trim_src2 0 VDDD 0 {floor(code/4)-2*floor(code/8)}
ETR3 trim_src3 0 VDDD 0 {floor(code/8)-2*floor(code/16)}
ETR4 trim_src4 0 VDDD 0 {floor(code/16)-2*floor(code/32)}
RTR0 trim_src0 TRIM0 1k
RTR1 trim_src1 TRIM1 1k
RTR2 trim_src2 TRIM2 1k
RTR3 trim_src3 TRIM3 1k
RTR4 trim_src4 TRIM4 1k
