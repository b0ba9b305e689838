# vinca

vinca is a 6-bit, 10 MS/s pseudo-differential pipelined ADC hard macro on SKY130 (sky130A). It digitises the
output-voltage error of a multiphase buck controller, so its main figure is the input-referred differential offset
after a 4-bit production trim. Three 1.5-bit comparator-based switched-capacitor (CBSC) stages with switched-capacitor
common-mode feedforward (CMFF) are followed by a 3-bit StrongARM flash, and a SystemVerilog block aligns and corrects
the redundant decisions into the 6-bit word.

```
 VINP/VINN ─> stage 1 ──> stage 2 ──> stage 3 ──┬─> flash3 ─┐   raw decisions (2b, 2b, 2b, 7b)
               │ 2b        │ 2b        │ 2b      └─> stage4_load (C1 and CMFF caps of a later fourth stage)
               └───────────┴───────────┴────────────────────┴──> vinca_correct (RTL) ──> D[5:0]
 stage   = mdac_cmff (switches, C1/C2, zcd, csrc, phase_ctl, cmff; both halves) + subadc (two strongarms)
 shared  = bias (constant-gm with start-up, regulated ramp-current reference), ladder, clkbuf,
           refcap (on-chip decoupling of VCM, VREFP and VREFN)
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, on the PDK's devices only.
The correction logic is `rtl/vinca_correct.sv`. In transistor runs it runs inside ngspice through d_cosim and
Icarus, so every code in a bench comes from the RTL.

## Results

The first stage (mdac_cmff, both halves and their CMFF) is drawn in Magic, passes DRC and LVS, and every converter
bench and gain1 simulate its extracted netlist (capacitance only). The other blocks are simulated from their
schematics. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 125 C, resistors and capacitors low). The figures below come from one run of `signoff run` on both
configurations of commit 011b650 (drawing of commit b05c933, the stage loads and decoupling of commit 011b650),
made by `.ci/run` on a clean clone (41.2 minutes on 8 cores). The devices added in that commit shift the mismatch
draws, so each sample is a different draw from the one of the same number before. `signoff run`
writes the whole table to `build/signoff/NAME/spec/table.md`.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| offset_trimmed | within +-12 mV | +3.75 mV (nine runs: -0.75 to +3.75 mV) | ff_hot sample 2 | met |
| offset_trimmed_stretch | within +-6 mV | +3.75 mV | ff_hot sample 2 | met (stretch) |
| offset_pretrim (beside it) | none | -1.75 to +3.75 mV | nine runs | reported |
| codes_tt | 1 LSB | 1 LSB | tt | met |
| codes | 1 LSB | 2 LSB (1 at tt and, at 0.9 V of input common mode, at ff_hot; ff_hot fails near the top of full scale at 1.0 V) | ss_cold | missed |
| residue_cm_high | 0.96 V at most | 1.0745 V (1.025 to 1.0745 V) | ff_hot, input common mode 1.0 V | missed |
| residue_cm_low | 0.84 V at least | 1.023 V | ss_cold | met |
| s1_gain_min | 1.98 at least | 1.9325 at tt, no figure at ss_cold and ff_hot | tt | missed |
| s1_gain_max | 2.02 at most | 1.951 at tt, no figure at ss_cold and ff_hot | tt | missed |
| gain_error (first stage's own configuration) | 1% at most | 3.37% at tt, no figure at ss_cold and ff_hot | tt | missed |
| power | 1.5 mW at most | 1.478 mW (1.434 mW from VDD) | tt | met |
| startup | 5 uA at least | 7.33 uA | ss_cold | met |
| stability | 45 deg at least | 58.5 deg | ff_hot | met |
| sndr, sndr_20msps, model_agreement | | not built | | open |
| logic_bench, logic_reset, flow rows | | not built | | open |

Project rows from the design review, same run:

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| phase_faults_codes | 0 | 23 transfers (2 at ff_hot, 0 at tt) | ss_cold | missed |
| phase_faults_offset | 0 | 0 in all nine runs | | met |
| phase_faults_cm3 | 0 | 13 transfers (0 at tt and ff_hot) | ss_cold | missed |
| phase_faults_gain1 | 0 | 21 transfers (11 at ff_hot, 0 at tt) | ss_cold | missed |
| kick_excess_codes | 0 mV at least | -19.8 mV (-12.6 at tt) | ff_hot | missed |
| kick_excess_offset | 0 mV at least | -17.0 mV | ff_hot sample 1 | missed |
| kick_turn_codes | 5 ns at most | 6.09 ns (5.10 at tt) | ff_hot | missed |
| kick_turn_offset | 5 ns at most | 4.70 ns | ss_cold sample 1 | met |
| comparator_cm_shift | 10 mV at most | 13.4 mV | ff_hot | missed |
| flash_threshold_error | 40 mV at most | 23.7 mV | ff_hot | met |
| zcd_offset_bound, zcd_az_phase_margin, zcd_az_settling | 2.5 mV, 45 deg, 24 ns | -0.93 mV, 68.1 deg, 12.85 ns | tt samples | met |
| zcd_fall_overdrive | 5 mV at most | 8 mV | tt sample 3 | missed |
| zcd_threshold_gap | 7 mV at most | 9.27 mV | tt sample 1 | missed |
| zcd_delay | 1.3 ns at most | 2.95 ns (2.17 at ff_hot) | ss_cold | missed |

The ZCD rows come from the ZCD's own bench with the drawn stage's wiring on every inner node and its current
from the bias block. The same schematic ZCD without the wiring gave 1.1 to 1.2 ns of delay (second attempt of the
design failure note "ZCD slow to recover from overdrive on the drawn wiring").

Both stages of every ZCD now store their offsets during the auto-zero, and the production trim moves the fine
current of the first stage's P half alone, as the specification describes. On the extracted first stage the
offset before trim has 2.26 to 2.30 mV of sigma over 30 draws of the Monte Carlo at each of tt, ss_cold and
ff_hot (11.83 mV at tt before), every trim search ends inside the range (codes 0001 to 1011), and with the code
found at 1.8 V and 27 C held at the corner the offset lies within -1.02 to +2.19 mV (page "First-stage offset
under mismatch", written on commit ce11f1f with the real stage-2 and stage-3 loads). At ss_cold 12 of the 30
draws lost one transfer at zero input (open item phase_faults_monte_carlo).
The converter still loses transfers on the drawn stage: the ZCD's second stage swings rail to rail under the
preset's and the kick's overdrive and takes 2.2 to 4.7 ns an edge to recover on its drawn wiring (zcd_offset
and zcd_transfer at the three corners, schematic ZCD with the extracted wiring). At ss_cold the
largest transfers then end after their phase, and at ff_hot the coarse overshoot nearly equals the kick and a
half can stick after it (design failure note "ZCD slow to recover from overdrive on the drawn wiring"). Every missed row stands on `signoff/pending` with its reason, and the design
failure notes give the runs behind each cause. The crossed corners of the specification's ranges are recorded on the page
"Crossed corners" for the drawing before this change.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with its shared library, Icarus Verilog 13,
Magic, netgen and KLayout, Python 3.11 with numpy and pytest, and the sky130A PDK under `PDK_ROOT`. It also needs `signoff`, the project's
sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the open-items list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make demo` | draws the first stage (`make layout`), builds the RTL for d_cosim and runs the whole converter on transistors at typical, converting seven DC inputs at code centres, and prints each code beside its ideal value (5.7 minutes on one core on a fresh clone of commit 7802433, with every code equal to its ideal value) |
| `make test` | draws the first stage (`make layout`), runs the unit tests, then `signoff run signoff/mdac_cmff.toml` (DRC, LVS, extraction, gain1 on the extracted stage, the planted layout fault) and `signoff run signoff/vinca.toml` (every bench, corner and mismatch sample, on the extracted first stage), then prints the open-items list |

`.ci/run` installs what the checks import and calls `make test`.
While designing, one bench at one corner runs with `signoff sim signoff/vinca.toml BENCH --corner tt`.

Outside CI:

| command | what it does |
|---|---|
| `make monte-carlo` | the first stage's offset bench (`benches/s1_offset.sp`, extracted stage 1 loaded by stage 2) on 30 mismatch draws at tt, ss_cold and ff_hot, with the production trim search at 1.8 V and 27 C and the code held at the corner; writes `doc/monte_carlo.rst` (22,626 s of CPU, 51 minutes on 8 idle cores, in the run on commit ce11f1f that wrote the page) |
| `signoff sim sweeps/wakeup.toml wakeup --corner tt,ss_cold,ff_hot` | samples from the supply ramp to the first right code that stays right: 1, 3 and 1 at tt, ss_cold and ff_hot on the drawing of commit b05c933 |
| `signoff sim sweeps/crossed.toml BENCH --corner C` | one bench at a crossed corner (page "Crossed corners") |

## Benches

| bench | kind | figures |
|---|---|---|
| offset | tester (`python3 -m tester.offset`) | trimmed_mv, pretrim_mv, trim_code, phase_faults, os_coarse_mv, kick_mv, kick_od_mv, kick_excess_mv, kick_turn_ns |
| codes | tester (`python3 -m tester.codes`) | max_error_lsb, trim_code and the transfer checks |
| cm3 | deck `benches/cm3.sp` | cm_max_v, cm_min_v, at input common mode 0.8 and 1.0 V, and the transfer checks |
| gain1 | deck `benches/gain1.sp` | gain_min, gain_max and gain_error_pct over the full residue range and trim codes 0000, 1000 and 1111, phase_faults |
| power | deck `benches/power.sp` | power_mw (supply and references), supply_mw |
| startup | deck `benches/startup.sp` | iref_min_ua after 100 us and 100 ns supply ramps |
| stability | deck `benches/stability.sp` | phase_margin_deg of the ramp-reference loop |
| strongarm_cm | deck `benches/strongarm_cm.sp` | thr_shift_mv over input common mode |
| flash_thr | deck `benches/flash_thr.sp` | thr_err_max_mv |
| zcd_offset | deck `benches/zcd_offset.sp` | zcd_offset_mv, zcd_rise_mv, zcd_fall_mv, zcd_gap_mv, zcd_fall_od_mv, zcd_delay_ns, zcd_fall_delay_ns, zcd_az_pm_deg, zcd_az_settle_ns (schematic ZCD with the drawn wiring, fed by the bias block) |
| zcd_transfer | deck `benches/zcd_transfer.sp` | zcd_coarse_ns, zcd_kick_fall_ns, zcd_fine_ns, zcd_transfer_idd_ua in the largest transfer at ss_cold, no row |
| s1_offset | deck `benches/s1_offset.sp`, in `sweeps/monte_carlo.toml` | pretrim_mv, step_mv, pretrim_trim_point_mv, trim_code, trimmed_mv, phase_faults |
| wakeup | deck `benches/wakeup.sp`, in `sweeps/wakeup.toml` | wake_cycles |
| demo | deck `benches/demo.sp` | code_k and ideal_k, no row |

The tester drives one ngspice process through its shared library for each continuous transient. It stops at each
slot, alters the input and trim sources and resumes, and reads D three cycles after each sample. The trim code is
found at 1.8 V and 27 C by successive approximation on the midscale decision and held. The midscale transition is
then found by bisection to 0.5 mV at the corner's supply and temperature, at the mid code and at the held code.

## Repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; `vinca_adc.spice` is the analog macro |
| rtl/ | `vinca_correct.sv`, the alignment and correction logic |
| benches/ | ngspice decks; `converter_core.inc` holds the sources of the whole-converter benches |
| tester/ | the Python tester and the transfer checks |
| tests/ | pytest tests of the tester's measurements and of the measurement block of every deck that signoff runs (`tests/test_deck_*.py`, on synthetic circuits with known answers; the hand-run design decks have none yet, see `signoff/pending`); `tests/cases/` holds the small decks and the behavioural stand-in they use; `tests/faults/` holds the planted faults |
| layout/ | `mdac_cmff.tcl`, the Magic script that draws the first stage from the PDK's PCells (`make layout`) |
| signoff/ | `vinca.toml` and `mdac_cmff.toml`, the locked limits copies `vinca.limits.toml` and `mdac_cmff.limits.toml`, and the open items `pending` |
| sweeps/ | configurations run outside CI: `crossed.toml` (page "Crossed corners"), `monte_carlo.toml` (page "First-stage offset under mismatch"), `wakeup.toml` |
| doc/ | datasheet, design review table, design notes, CPU time, one note for each design failure under `doc/failures/`, plots and their generators under `doc/plots/` |
