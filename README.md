# Wimtoc

Wimtoc is a 2.0 to 4.0 GHz ring-oscillator clock multiplier IP for the system clock of a
consumer SoC in heat-generating appliances. It multiplies a 250 MHz reference by N = 8, 10,
12 or 16 on ASAP7 lvt FinFETs at 0.70 V +-5 %, 0 to 100 C and three model corners. The
oscillator is a five-stage current-starved ring whose band current comes from a
temperature-insensitive beta-multiplier bias, so a band code chosen at one temperature still
lands near frequency at another. A counter-based band search and a pump trim against the
measured fine gain set the loop, which is an integer-N charge-pump PLL with a series R-C
filter whose resistor follows the square root of N.

```
ref_in -> ref_buf -+-> pfd -> cp -> lpf --vctrl--> vco_gm ------+
                   |    ^              ^                        v
                   |    |           vc_ref   bias_tc -> band_dac -> ring5 -> out_buf -> ck_out
                   |    +-- div_prog <- div2_tspc <-------------+
                   |          | fb_clk     | d2 (VCO/2, calibration counts)
                   +-> logic <+------------+   (band, trim, mod, rsel, enables, preset; lock, lor, registers)
```

## Results

The table below gives every figure measured so far. Each comes from the schematic netlists
(no layout exists) through the named run. The limits are the specification's. Rows still open
are listed in [signoff/pending](signoff/pending), which CI prints.

| Row | Limit | Figure (worst) | Run | Source |
|---|---|---|---|---|
| band_low | at most 2.0 GHz | 1.134 GHz (tt, rscale 0.85, 100 C) | bands at tt, ss, ff | schematic |
| band_high | at least 4.0 GHz | 4.752 GHz (ff, rscale 1.15, 0 C) | bands at tt, ss, ff | schematic |
| band_overlap | at least 5 % | 6.13 % (tt, rscale 0.85, 100 C) | bands at tt, ss, ff | schematic |
| band0_reach (own row) | at most 2.0 GHz | 1.574 GHz (tt, rscale 0.85, 100 C) | bands at tt, ss, ff | schematic |
| drift | at most 4 % | 7.39 % at ff, missed (3.16 % ss, 2.54 % tt) | drift at tt, ss, ff | schematic |
| lock_typical | locked | locked, 17.6 ns into +-50 ps | loop at tt | schematic |
| lock_corners | locked | locked at tt, ss and ff | loop at tt, ss, ff | schematic |
| loop CPU | two-run form beyond 30 min a corner | 778 to 802 s a corner | loop at tt, ss, ff | schematic |
| N = 16 lock at tt | locked | locked, 17.4 ns into +-50 ps | make loop-n16 | schematic |
| out_buf runt pulses | none | none in 48 oe phases, narrowest 118.6 ps at ss | make out-buf | schematic |
| relock, cold_start, bandwidth, peaking, calibration_failure, invariants, model_match | | not built (no model yet) | | |
| jitter, spur, power, mismatch rows | | not built (no bench yet) | | |
| logic_cases, reset_unknowns, setup_slack, hold_slack, timing_derate, route_violations | | not built (no logic yet) | | |

The figures come from `signoff sim signoff/wimtoc.toml BENCH --corner ...` runs on the
schematic netlists, and the make targets named. The drift row misses at ff and stands on
the pending list with its figure.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the ports, the frequency plan and
the loop figures. [doc/design_review.rst](doc/design_review.rst) keeps the review of the plan,
and [doc/failures/](doc/failures/) one note on each design failure met so far.

## Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell from its schematic and runs the typical loop bench |
| `make test` | runs the unit tests, then `signoff run signoff/wimtoc.toml` whole, and prints signoff/pending |

`make test` is the test command, and CI (`.ci/run`) calls it. Longer runs outside CI are make
targets: `make loop-n16`, `make loop-from-vc`, `make swap`, `make out-buf` and `make vco-gain`.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), `xschem`,
`ngspice` with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, `make` and Python 3 with NumPy
and pytest (matplotlib for the datasheet plots). `signoff run` judges every row of
signoff/wimtoc.toml at the three corners, and its last line is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. While rows stand on signoff/pending the verdict is `SIGNOFF OPEN`,
which is not a sign-off.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic and symbol per leaf block, device symbols in cells/devices/ |
| spice/ | hand-written SPICE above the leaves (vco.spice, wimtoc_analog.spice) |
| benches/ | ngspice decks and the command benches, with their measurement code in benches/wimtoc/ |
| signoff/ | wimtoc.toml, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, failure notes and plots |
