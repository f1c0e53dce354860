# Wake bench measured an expression

The first wake deck averaged `i(VS0)+i(VS1)+i(VS2)+i(VS3)` directly in a `meas` line. ngspice does not evaluate an expression there and stopped with "no such vector", so the wake, power-down and active-current rows got no value.

Fix: the sum is formed with `let` first and the `meas` line averages that vector.
