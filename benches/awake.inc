* supplies and enable, held awake

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VENS en_src 0 {vddd}
REN en_src EN 1k
