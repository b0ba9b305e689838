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
 shared  = bias (constant-gm with start-up, regulated ramp-current reference), ladder, clkbuf
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, on the PDK's devices only.
The correction logic is `rtl/vinca_correct.sv`. In transistor runs it runs inside ngspice through d_cosim and
Icarus, so every code in a bench comes from the RTL.

## Results

Every figure below is from the schematic (no block is drawn yet), at the corners of the specification:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C,
resistors and capacitors low). Each figure names the run that made it. `signoff run signoff/vinca.toml` writes the
whole table to `build/signoff/vinca/spec/table.md`.

The figures below come from one `signoff run signoff/vinca.toml` of commit 7a32b92, made by `.ci/run` on a
clean clone (8 cores, 58 minutes), all on the schematic.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| offset_trimmed | within +-12 mV | 13.75 mV | ss_cold sample 2 (nine runs: -0.25 to 13.75 mV) | missed |
| offset_pretrim (beside it) | none | 4.75 to 24.25 mV | nine runs | reported |
| codes_tt | 1 LSB | 0 LSB | tt | met |
| codes | 1 LSB | 5 LSB (0 at tt and ff_hot) | ss_cold | missed |
| residue_cm_high | 0.96 V at most | 0.915 V | tt, input common mode 1.0 V | met |
| residue_cm_low | 0.84 V at least | 0.787 V (0.900 V at ff_hot) | ss_cold, input common mode 0.8 V | missed |
| s1_gain_min | 1.98 at least | 0.817 (1.951 at tt, 1.948 at ff_hot) | ss_cold | missed |
| s1_gain_max | 2.02 at most | 2.562 (1.991 at tt) | ss_cold | missed |
| power | 1.5 mW at most | 0.953 mW | tt | met |
| startup | 5 uA at least | 7.30 uA | ss_cold | met |
| stability | 45 deg at least | 59.6 deg | ff_hot | met |
| sndr, sndr_20msps, model_agreement | | not built | | open |
| logic_bench, logic_reset, flow rows | | not built | | open |

Project rows from the design review, same run:

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| phase_faults_codes | 0 | 57 transfers (3 at tt, 0 at ff_hot) | ss_cold | missed |
| phase_faults_offset | 0 | 64 transfers (none at tt and ff_hot) | ss_cold samples 1 and 2 | missed |
| phase_faults_cm3 | 0 | 15 transfers (none at tt and ff_hot) | ss_cold, both input common modes | missed |
| phase_faults_gain1 | 0 | 0 | every corner | met |
| kick_excess_codes, _offset | 0 mV at least | 24.2 mV, 14.0 mV | ss_cold | met |
| comparator_cm_shift | 10 mV at most | 18.9 mV (11.7 mV at tt) | ff_hot | missed |
| flash_threshold_error | 40 mV at most | 23.7 mV | ff_hot | met |
| zcd_residual_offset (stretch) | none | -8.0 to -5.5 mV | tt, three samples | reported |

The converter benches take a 0.2 ns maximum step: at 1 ns ngspice stepped across whole ZCD events, and the
transfers lost their fine phase (`doc/failures/mdac-09-lost-fine-phases.rst`). The misses left sit mostly at
ss_cold, where transfers still lose their fine phase. The review of the first cut (Circuit, R1, R2, R3, R4 and
R7) traced them with stage decks: weak NMOS resets in subthreshold at ss_cold, stage 3's ramps about 25% slow at
that corner, the fine source's output resistance, and a trim whose range is smaller than the pre-trim offsets.
Every missed row stands on `signoff/pending` with its reason.

`make demo` on commit 7a32b92 (schematic, tt, 7.8 minutes on one core) converted its seven inputs to exactly
their ideal codes: 8, 20, 28, 32, 40, 52 and 62.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with its shared library, Icarus Verilog 13,
Python 3.11 with numpy and pytest, and the sky130A PDK under `PDK_ROOT`. It also needs `signoff`, the project's
sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the open-items list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make demo` | builds the RTL for d_cosim and runs the whole converter on transistors at typical, converting seven DC inputs at code centres, and prints each code beside its ideal value (about 8 minutes on one core) |
| `make test` | the tester's unit tests, then `signoff run signoff/vinca.toml` over every bench, corner and mismatch sample, then the open-items list (about 60 minutes on 8 cores) |

`.ci/run` installs what the checks import and calls `make test`.
While designing, one bench at one corner runs with `signoff sim signoff/vinca.toml BENCH --corner tt`.

## Benches

| bench | kind | figures |
|---|---|---|
| offset | tester (`python3 -m tester.offset`) | trimmed_mv, pretrim_mv, trim_code, phase_faults, os_coarse_mv, kick_mv, kick_excess_mv |
| codes | tester (`python3 -m tester.codes`) | max_error_lsb, trim_code and the transfer checks |
| cm3 | deck `benches/cm3.sp` | cm_max_v, cm_min_v, at input common mode 0.8 and 1.0 V, and the transfer checks |
| gain1 | deck `benches/gain1.sp` | gain_min, gain_max over trim codes 0000, 1000 and 1111, phase_faults |
| power | deck `benches/power.sp` | power_mw (supply and references), supply_mw |
| startup | deck `benches/startup.sp` | iref_min_ua after 100 us and 100 ns supply ramps |
| stability | deck `benches/stability.sp` | phase_margin_deg of the ramp-reference loop |
| strongarm_cm | deck `benches/strongarm_cm.sp` | thr_shift_mv over input common mode |
| flash_thr | deck `benches/flash_thr.sp` | thr_err_max_mv |
| zcd_offset | deck `benches/zcd_offset.sp` | zcd_offset_mv, zcd_delay_ns |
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
| tests/ | pytest tests of every measurement; `tests/cases/` holds the small decks and the behavioural stand-in they use |
| signoff/ | `vinca.toml`, the locked limits copy `vinca.limits.toml`, and the open items `pending` |
| doc/ | datasheet, design review table, design notes, CPU time, one note for each design failure under `doc/failures/`, plots and their generators under `doc/plots/` |
