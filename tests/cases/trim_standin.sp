* Trim bench stand-in for wattle_bias

* The ISNK0 branch sets the current with resistors from the trim pins, so a
* set bit lifts its node and lowers the current. The other outputs copy it
* with small gain errors, which gives the worst-of-eight a clear winner.
.subckt wattle_bias VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE

* AWAKE held high
Rawake VDDD AWAKE 1k

* reference branch
Vsense ISNK0 sense 0
Rbase sense VSS 615k
Rbit0 sense TRIM0 13.8meg
Rbit1 sense TRIM1 6.9meg
Rbit2 sense TRIM2 3.45meg
Rbit3 sense TRIM3 1.725meg
Rbit4 sense TRIM4 862.5k

* sink copies
Fsnk1 ISNK1 VSS Vsense 1.004
Fsnk2 ISNK2 VSS Vsense 0.997
Fsnk3 ISNK3 VSS Vsense 1.002

* source copies
Fsrc0 VDD ISRC0 Vsense 0.995
Fsrc1 VDD ISRC1 Vsense 1.001
Fsrc2 VDD ISRC2 Vsense 0.998
Fsrc3 VDD ISRC3 Vsense 1.012
.ends wattle_bias
