# Production trim

The trim sets the V-to-I resistor of wattle-bias through the 5-bit code on TRIM4 to TRIM0 (TRIM0 is
the LSB). The resistor is (46 + code) units of 3.87 kOhm, so a higher code gives a lower current.
Code 16 gives 5 uA at typical, code 0 about 6.7 uA and code 31 about 4.0 uA.

The search measures ISNK0 as a tester would, at 27 C and VDD 3.3 V with the process and resistor
corner of the run. It sets the bits one at a time from the MSB and keeps a bit while ISNK0 stays
above 5 uA. The approximation alone can stop a whole step short of the target (1.8 % near code 10),
so the search then compares the two codes on either side of 5 uA and keeps the nearer one. When the
target lies outside the range, the search ends at code 0 or 31 and the error is still reported.

With the chosen code, all eight outputs are measured at the temperature and supply of the run. The
figure is the worst output's error against 5 uA.

## Running it

The bench is a sign-off command bench. Add it to the configuration with every leaf cell in `cell`:

```toml
[[bench]]
name = "trim"
command = "python3 -B -m trim"
cell = ["lvl_shift", "vddd_good", "pwr_ctl", "en_sense", "bm_bias", "vi_amp", "vi_ladder", "casc_bias", "dist"]
```

signoff then runs it from the project root once for every corner and point of the accuracy row:

    signoff sim signoff/wattle.toml trim --corner typ_3p3V_27C --at temp=27 --at vdd=3.3

Each measurement is one ngspice operating point, and the runs follow one another. The decks, logs
and the search header are left in the run folder (`search_codeNN.sp`, `final_codeNN.sp` and their
`.log` and `.err` files), so you can rerun any step by hand with `ngspice -b` in that folder.

| printed | meaning |
|---|---|
| err_pct | worst of the eight outputs, 100 * abs(I / 5 uA - 1), at the run's temperature and supply |
| code | the code that the search kept |

Progress goes to standard error, and only the two figures go to standard output.

## Bench conditions

| pin | drive |
|---|---|
| VDD, VDDD | {vdd} and {vddd} of the run (27 C and 3.3 V during the search) |
| VREF | 1.2 V behind 20 kOhm, 1 pF at the pin |
| EN, TRIM0 to TRIM4 | {vddd} for a 1 and 0 V for a 0, each behind 1 kOhm |
| ISNK0 to ISNK3, ISRC0 to ISRC3 | held at {vdd}/2 by their own sources, which read the currents |

The top cell comes from `spice/wattle_core.sp` and `spice/wattle_bias.sp`. You can give other files
with `--include FILE` (once for each file), for example the stand-in `tests/cases/trim_standin.sp`.

## Trim record

When TRIM_RECORD names a file, the bench appends one line to it for each run:

    corner=typ_3p3V_27C code=16 isnk0_before_ua=5.0013 isnk0_after_ua=5.0013

| field | meaning |
|---|---|
| corner | the sign-off corner |
| code | the code kept |
| isnk0_before_ua | ISNK0 at the mid code 16, at 27 C and 3.3 V |
| isnk0_after_ua | ISNK0 at the kept code, at 27 C and 3.3 V |

The file is never emptied by the bench, so delete it before a new set of runs.

## Failures

The command exits non-zero and prints no figure when ngspice exits with an error, reports an error
in its log, or leaves any of the eight currents missing, printed twice, unreadable, not finite or
outside 1 to 20 uA. A sink reads as a positive current, so a current of the wrong sign also fails.
An operating point that converged only through ngspice's transient fallback is noted on standard
error but is accepted.

## Tests

    python3 -m pytest -q tests/test_trim_search.py tests/test_trim_bench.py

The tests need no simulator. They drive the search with model currents and replace ngspice with a
function that reads each deck and writes a log.
