# Wimtoc

Wimtoc is a 2.0 to 4.0 GHz ring-oscillator clock multiplier IP for the system clock of a
consumer SoC in heat-generating appliances. It multiplies a 250 MHz reference by N = 8, 10,
12 or 16 on ASAP7 lvt FinFETs at 0.70 V +-5 %, 0 to 100 C and three model corners. The
oscillator is a five-stage current-starved ring whose band current comes from a
temperature-insensitive beta-multiplier bias, so a band code chosen at one temperature still
lands near frequency at another. The band DAC is built from unit legs and takes its gate
line through a 50 kHz low-pass, which keeps the bias core's noise inside the loop's band. A counter-based band search and a pump trim against the
measured fine gain set the loop, which is an integer-N charge-pump PLL with a series R-C
filter whose resistor follows the square root of N.

```
ref_in -> ref_buf -+-> pfd -> cp -> lpf --vctrl--> vco_gm ------+
                   |    ^              ^                        v
                   |    |           vc_ref   bias_tc -> band_dac -> ring5 -> out_buf -> ck_out
                   |    +-- div_prog <- div2_tspc <-------------+
                   |          | fb_clk     | d2 (VCO/2, calibration counts)
                   +-> logic <+------------+   (band, trim, mod, rsel, enables, pre_en, preset k; lock, lor, registers)
```

## Results

The table below gives every figure measured so far. Each comes from the schematic netlists
(no layout exists) through the named run, or is an estimate and says so. The limits are the
specification's. Rows still open are listed in [signoff/pending](signoff/pending), which CI
prints.

| Row | Limit | Figure (worst) | Run | Source |
|---|---|---|---|---|
| band_low | at most 2.0 GHz | 1.112 GHz (ss, rscale 0.85, 100 C) | bands at tt, ss, ff | schematic |
| band_high | at least 4.0 GHz | 4.312 GHz (ff, rscale 1.15, 0 C) | bands at tt, ss, ff | schematic |
| band_overlap | at least 5 % | 6.34 % (ss, rscale 0.85, 100 C) | bands at tt, ss, ff | schematic |
| band0_reach (own row) | at most 2.0 GHz | 1.514 GHz (ss, rscale 0.85, 100 C) | bands at tt, ss, ff | schematic |
| drift | at most 4 % | 2.70 % at ff (1.90 % ss, 1.67 % tt), with vctrl at V_c (k = 0) | drift at tt, ss, ff | schematic |
| drift_stretch, drift_tc0, drift_tc2000 (stretch) | 2 %, 4 %, 4 % | 2.70 % with vctrl at V_c (k = 0) (drift_stretch missed at ff, and at ss from the stored preset; met at tt), 13.6 %, 7.91 % (missed) | drift at tt, ss, ff | schematic |
| drift with vctrl frozen at the 25 C V_c (own figure) | | 5.83 % at ff (4.91 % ss, 5.03 % tt) | drift at tt, ss, ff in CI before commit ddecb37, now `make drift-frozen` | schematic |
| pump_match (own row) | at most 2 % | 0.178 % (ss, 100 C), on the pump LSB of I_u/8 | cp at tt, ss, ff, 0 and 100 C | schematic |
| band current noise at 1 and 10 MHz, code 11 (own figure) | within the jitter budget's 2.0 ps for bias, DAC and transconductor | 8.3 and 5.8 pA/rtHz at ss (136 and 132 before the gate filter); some 1.2 ps through the N = 16 ss loop (23 ps before) | band_noise at tt, ss, ff (`make band-noise`) | schematic; ps an estimate from simulated device noise |
| band current spread under 10 mV mismatch (own figure) | about 2 points of 0 to 100 C change at the worst seed (drift_mismatch) | change 4.76 points 1 sigma, worst 11.9; I_u 12.9 %; carry 7 to 8 6.07 points (6.72, 16.1, 18.8 % and 14.9 before); open after three recorded attempts | band_noise at tt, 24 seeds | schematic |
| bias power-up settling to 0.1 % (own figure) | within the 2 us rst_n hold after power-up | 1.13 us at ss, 828 ns at tt, 599 ns at ff | band_noise at tt, ss, ff | schematic |
| preset_leakage (own row) | at most 1 nA | 0.277 nA (ss, 100 C) | preset_leak at tt, ss, ff, 0 and 100 C | schematic |
| divider_release (own row) | no wrong first count | 0 of 32 releases (N = 8 to 16, eight phases) at each corner | div_release at tt, ss, ff | schematic |
| divider_release_short (own row, the planted divider fault's bench) | no wrong first count | 0 of 2 releases (N = 8 and 16) at each corner | div_release_short at tt, ss, ff | schematic |
| pfd_release (own row) | no failing case | 0 of 14 cases at each corner | pfd_release at tt, ss, ff | schematic |
| standby_runts, standby_edges_oe_low, standby_open_stops (own rows) | none | 0, 0, 0 at each corner | out_buf at tt, ss, ff | schematic |
| release_step, release_order (own rows) | within +-0.5 mV, at least 0 ps | +0.113 mV, 4.4 ps (ff) | vc_ref at tt, ss, ff | schematic |
| lock_typical | locked | locked: settling run released as the chip releases (first-pair error -192.5 ps with the 100 ps step), inside +-50 ps 42.2 ns after release, 3 ps step throughout; transistor run started 40.5 ps from the settled phase, largest error +36.9 ps, net charge +2.47 fC | loop (two-run form) at tt, clean-clone CI run of commit 0167491 | schematic, settling run with behavioural oscillator and dividers |
| lock_corners | locked | locked at tt, ss and ff (bands 2, 2, 1, trims 18, 21, 16); settling runs inside +-50 ps 42.2, 34.2 and 34.2 ns after release; transistor runs' largest errors +36.9, +35.6, +40.6 ps (displacements +40.5, +42.0, +40.6 ps), charges of the right sign (+2.47, +2.39, +2.57 fC) | loop (two-run form) at tt, ss, ff, clean-clone CI run of commit 0167491 | schematic, settling run with behavioural oscillator and dividers |
| two-run form at N = 16 | locked | locked at tt: settling run inside +-50 ps 74.5 ns after release, transistor run started -41.0 ps from the settled phase, net charge -5.19 fC | make loop-n16 | schematic, settling run with behavioural oscillator and dividers |
| whole transistor loop, 300 ns, earlier circuit | locked | locked at tt, ss and ff; -8.0, -21.7, -2.2 ps at 300 ns, still moving | make loop-full on commit c9843c5, calibrated with nbias held and released the old way; not run on the present circuit | schematic, earlier circuit |
| dividers driven by the ring at band 15, every modulus | no wrong period | none at tt, ss, ff, 0 and 100 C, rscale 0.85 (ring up to 6.02 GHz) | make div-top | schematic |
| divider deck, ideal edges | exact division | exact at every modulus at 4.0 and 7.5 GHz at tt, ss, ff; M = 5 divides up to 14, 12, 14 GHz | make divider | schematic |
| out_buf, oe at 48 phases (own figure, not in CI) | no runt pulse | none at 4.0 and 6.5 GHz at tt, ss, ff; shortest pulse 65.4 ps at 6.5 GHz, ss | make out-buf (tt rerun on commit 70def34 with the same figures) | schematic |
| standby current | | 81.8 uA at tt, from the standby operating point (56.5 uA with nbias's diode at I_u) | make standby | schematic |
| ring power at 4.0 GHz | | 0.755 to 0.831 mW at ss, 0.924 to 1.007 mW at tt, 1.190 to 1.289 mW at ff | bands at tt, ss, ff | schematic |
| jitter | at most 5 ps | 3.04 ps at ss, the row's corner (ring 2.27, bias 1.90, pump 0.66, in-band 0.20 ps); 3.36 ps at tt and 3.31 ps at ff; ring L(1 MHz) -83.1 dBc/Hz, figure of merit -156.0 dBc/Hz at ss (first estimate by the formula 1.88 ps for the ring) | jitter at ss (CI run of commit 4d26e6c); tt and ff by `make jitter` (datasheet, section 7) | schematic; an estimate from the ring's simulated ISF and device noise through the loop's third-order transfer |
| whole signoff run | aim of 30 minutes of CI | 60.0 minutes and 411 CPU-minutes on 8 cores for commit a4dcd89, passed (rows 3041 s, faults 532 s); 130.9 minutes and 924 CPU-minutes for commit 0167491 on a machine state on which unchanged benches ran 1.8 to 2.4 times slower; the aim missed after eight recorded attempts | `.ci/run` on clean clones of commits 0167491 and a4dcd89, both passed (datasheet, section 8) | |
| logic_cases | at least 8 | 57 of 61 cases pass on the controller with the re-anchor, the pump hold's lift and the phase check; a phase hit that moves the reference out of its d2 cell clears lock within 6 ns, and the loop relocks from the stored codes in 0.390 to 0.392 us after jumps of +0.7 ns at N = 16 and +-0.8 ns at N = 8, 0.403 and 0.531 us after gaps of three periods, 0.392 and 0.522 us after 1 ns jumps; lock holds at every N through a -0.2 % period step; ring_slip_0p1_n8, ring_slip_0p2_n8, ref_125mhz_n16 and ref_jump_mid_early_n16 (lock high only at the jumped edge itself) are listed misses (datasheet, section 9) | logic (`signoff sim signoff/wimtoc.toml logic`) | RTL around the real-number core at tt |
| reset_unknowns | at most 0 | 0 unknown output bits, powered up with standby low and with standby high | logic (Icarus reset test) | RTL |
| cold start and relock in the logic bench (own figures) | 2.5 us, 0.6 us | 2.164 us at every N, 0.496 us | logic | RTL around the real-number core at tt, typed table |
| cold_start, relock | at most 2.5 us, 0.6 us | 2.164 us, 0.496 us at tt, ss and ff, every N, both temperature swings (relock_stretch, 0.3 us, missed) | model at tt, ss, ff (datasheet section 10) | model from the corner's block runs on the schematic |
| bandwidth, peaking | 6 to 15 MHz, at most 2 dB | 7.14 MHz (tt, N = 16, 100 C), 1.61 dB (ff), trim codes 16 to 42 | model at tt, ss, ff | model from the corner's block runs on the schematic |
| calibration_failure, invariants | flagged, no assertion failure | flagged, 0 at every corner, with the fref/10 check on the third-order bandwidth and a trim override of 63 clamped at N = 8 | model at tt, ss, ff | model from the corner's block runs on the schematic |
| twice the wire load, 0.30 fF (own figures) | every row's margin | every row run at 0.30 fF met: loop locked at tt, ss and ff, model_match 13.17, 10.87 and 6.08 % (11.77, 3.80, 5.55 % at 0.15 fF); drift 2.61 % at ff; least overlap 6.305 % at ss and least top 4.306 GHz at ff; model rows met at every corner (bandwidth 7.108 to 7.551 MHz, window_margin 92.8 ps at ss); release, preset, standby, div_release (32 releases) and pfd_release rows met at every corner; jitter 3.03 ps at ss; the top band's divider run exact at every corner (ring 5.544 to 5.974 GHz) | `make -j 4 wire-load` on commit 0167491 against the clean-clone CI run of that commit (datasheet, section 11, margins table) | schematic, and model from block runs at 0.30 fF |
| crossings (own figures) | each block working, its rows met | every block works at ss and 0 C, at ff and 100 C on 0.665 V, and with the passives against each corner's transistors; every row of those benches met there, nearest preset_leakage at 0.606 nA (ff, 100 C, 0.665 V) against 1 nA | `make crossings`, each block's shortest bench (datasheet, section 12) | schematic |
| window_margin (own row) | at least 0 ps | 93.6 ps at ss (106.0 at tt, 123.3 at ff), each at N = 16: a lock window's boundary against the d2 flip-flop's setup and hold, with div_prog's latency at the corner and the kit's Liberty timing | model at tt, ss, ff | model from the corner's block runs and the kit's Liberty |
| planted fault pump_trim_mirror_ratio (cp's trim mirror at twice its ratio) | bandwidth row fails | bandwidth 28.0 MHz at tt with the fault planted, beyond 15 MHz; cold start at N = 8 26.8 MHz against 11.5 MHz without | model at tt (`signoff sim`); in CI the fault reruns model_pump at tt alone and fails pump_bandwidth at 27.21 MHz (clean-clone CI run of commit 0167491) | model from the patched cell's block runs |
| pump_bandwidth (own row, the pump fault's row on the model bench's short form) | 6 to 15 MHz | 7.98 MHz at tt; 27.21 MHz with the pump fault planted | model_pump at tt, and the pump fault's run, in the clean-clone CI run of commit 0167491 | model from the block runs of 25 C |
| band move at wake (own figure) | 0.6 us | 0.660 us at every corner, not needed by any swing case | model at tt, ss, ff | model |
| model_match | at most 20 % | 11.77 % at tt, 3.80 % at ss, 5.55 % at ff, the larger of the model's two comparisons: on the settling run's own phase step (11.77, 2.61, 5.55 %) and on the transistor run (5.40, 3.80, 2.83 %) | loop (two-run form) at tt, ss, ff, clean-clone CI run of commit 0167491 (datasheet, section 10) | model from the loop bench's own block runs, against the schematic settling and transistor runs |
| drift_mismatch | at most 4 % | missed by the bias alone (bias-mismatch: the band current's 0 to 100 C change spreads 4.76 points 1 sigma, worst seed 11.9, against some 2 points); no mismatch bench yet | band_noise at tt, 24 seeds | schematic |
| spur, power, overlap_mismatch, spur_mismatch | | not built (no bench yet) | | |
| setup_slack, hold_slack | at least 0 ns | 15.9 ps setup at the slow corner (88.2 ps fast), 13.6 ps hold at the fast corner (27.7 ps slow); window path 24.4 ps at the slow corner | flow (ORFS on asap7, slow and fast Liberty) in the clean-clone CI run of commit a4dcd89 | routed layout, the flow's own timing |
| timing_derate, route_violations | at least 5 %, none | 5.000 % read back from the timing, 0 violations; 446 um^2 of cells, 3969 cells, 43.0 % utilisation | flow, clean-clone CI run of commit a4dcd89 | routed layout |
| planted fault flow_lvt_only (the flow's cell list left at lvt alone) | setup_slack row fails | setup_slack -0.0112 ns | the fault's run in the clean-clone CI run of commit a4dcd89 | routed layout |

The row figures come from the clean-clone `.ci/run` of commit a4dcd89 (datasheet, section 8), which passed with every row met before met again, each to the last printed digit of the clean-clone run of commit 0167491, and with the flow rows met for the first time. The make-target figures that were not run again (loop-n16, loop-full, div-top, divider, vco-gain) come from the cells before commit cd1d32a. CI
runs `signoff run` on the schematic netlists; the others from the make targets named. The whole transistor loop takes over
30 minutes a corner on the 20 nm stacks, so CI takes the specification's two-run form for
the lock rows: a settling run with a behavioural oscillator and dividers fitted at the
corner (one twin, its vco_out held low) and run for 250 ns, released as the chip releases (the ring restarted on one reference edge, the
dividers from their clear states, the PFD's clear lifted on the falling edge after it)
with every reference edge after the restart delayed 100 ps, then ten reference cycles on the whole transistor core started in the settling
run's settled state with the reference displaced 40 ps, which must show ten divider edges,
every phase error inside +-50 ps and a correction of the right sign. The full loop is
`make loop-full`.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the ports, the frequency plan,
the loop figures, the run cost, the controller (its pins, registers, sequence and the
logic bench's cases) and the real-number model. [doc/design_review.rst](doc/design_review.rst) keeps the
review of the plan, and [doc/failures/](doc/failures/) one note on each design failure met
so far.

## Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell from its schematic |
| `make test` | runs the unit tests, then `signoff run signoff/wimtoc.toml` whole, and prints signoff/pending |

`make test` is the test command, and CI (`.ci/run`) calls it. Longer runs outside CI are make
targets: `make loop` (the CI loop bench at tt), `make loop-full` (the whole transistor loop at
every corner), `make model-match` (the whole transistor loop at tt with the model on its
phase step), `make loop-n16` (the two-run form at N = 16, tt), `make release` (the release
with the pump off at every N and corner), `make out-buf`, `make vco-gain`,
`make standby`, `make div-top`, `make divider`, `make band-noise` (band current noise, settling and seeded spread), `make drift-frozen` (the drift bench with vctrl also frozen at 25 C's V_c), `make jitter` (the jitter bench and its budget at every corner), `make logic` (the logic bench),
`make model-table` (the real-number model's block runs at every corner), `make model` (the
model bench at every corner), `make synth`
(the controller through Yosys), `make flow` (the controller's layout, the CI flow bench) and
`make flow-picture` (doc/flow_routed.png from that layout). `make out-buf` runs the 48-phase
sweep, which CI leaves out, and the standby case.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), `xschem`,
`ngspice` with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, Icarus Verilog
(`iverilog`, `vvp`), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts with the
asap7 platform in `$FLOW_HOME`, KLayout, `make` and Python 3 with NumPy and pytest
(matplotlib for the datasheet plots and the jitter bench's phase-noise plot). The controller's benches run in Icarus Verilog,
not Verilator, because the reset test needs a four-state simulator in which an unknown
stays unknown, and the real-number core's real-valued delays need event timing, which
Icarus takes as written. `signoff run` judges every row of
signoff/wimtoc.toml at the three corners, and its last line is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. While rows stand on signoff/pending the verdict is `SIGNOFF OPEN`,
which is not a sign-off.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic and symbol per leaf block, device symbols in cells/devices/ |
| spice/ | hand-written SPICE above the leaves (vco.spice, wimtoc_analog.spice) |
| rtl/ | the controller in SystemVerilog, one module a file |
| model/ | the real-number SystemVerilog blocks of the analog core, the loop response and the Python noise budget |
| benches/ | ngspice decks and the command benches, with their measurement code in benches/wimtoc/ and the logic testbenches in benches/logic/ |
| signoff/ | wimtoc.toml, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, failure notes and plots |
