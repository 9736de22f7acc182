# mocwakeclock

mocwakeclock is a 100 kHz crystal-less wake-up clock for battery-powered wireless sensor chips on IHP SG13G2. It is a relaxation oscillator whose period is set by electron mobility, after the technique of *A Low-Voltage Mobility-Based Frequency Reference for Crystal-Less ULP Radios* (Sebastiano et al., IEEE Journal of Solid-State Circuits, 2009, Section II). It is trimmed once at 27 C with a 6-bit code and draws nanoamps in power-down.

Matched long-channel NMOS M1 and M3 in a loop closed by an op-amp set I1 = muCox (W1/2L1) k V_R^2. Mirrors MA and MB copy four times I1, trimmed by a binary array, into two MOS capacitors of the same oxide, which are discharged in turn from V_r1 to V_r2. Cox cancels, so the frequency follows mobility and the host corrects the resulting f(T) law with its own temperature sensor. A chopped comparator watches the ramps and a sequencer of sg13g2 standard cells runs the switches.

```
VR ──► refloop (op-amp, P-mirror, start-up) ──VG──► mobcore: M1 M3 | MA MB + trim splitters | CA CB
                                                       │ DA DB TA TB     │ VA VB
VR1 ──► rampsw (precharge, steering, DUMP clamp), trimsw ◄┘                ▼
VR2 ─────────────────────────────────────────► chopmux ──► comparator ──► CMP
PD, TRIM[5:0] ──► sequencer (sg13g2 cells, VDDD) ◄──────────────────────────┘ ──► CLK, READY
                      └──► lshift x 12 (1.2 V to 1.5 V) ──► rampsw, trimsw, chopmux, refloop, comparator
                      ◄── sense x 2 (SEL and steering levels back on VDDD)
```

## Results

The table below is written by `scripts/results_table.py` from the `report.json` files of a clean-clone `.ci/run`, which runs `signoff run` on each configuration in `signoff/`: the whole circuit (`mocwakeclock`), the reference at DC (`reference`) and the drawn core alone (`mobcore`). Each result is the line that `signoff` printed for the row: the worst value, where it was found, and the spread over the corners or the mismatch samples. The Netlist column says which netlist the row's bench simulated. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.

<!-- results table: written by scripts/results_table.py -->

Clean-clone `.ci/run` of commit 7dea80a on 2026-12-23: 172 minutes on 8 cores, 1067 CPU-minutes in all. Corners tt (1.5 V, 1.2 V, 27 C), slow (ss, 1.4 V, 1.08 V, -20 C), fast (ff, 1.6 V, 1.32 V, 85 C); mismatch rows over ten fixed-seed samples at tt.

| Configuration | Row | Limit | Result as signoff printed it | Netlist | Status |
|---|---|---|---|---|---|
| mocwakeclock | 27 C frequency after trim at the best code, nominal supplies, off 100 kHz (extracted core) (`trim_accuracy`) | at most 0.5 % | 0.2023779 % (at most 0.5) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from 0.045223 to 0.20238 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | largest departure from the trimmed typical f(T) law, -20 to 85 C, after a one-point trim at 27 C (`trimmed_tempco`) | at most 2 % | 0.4531045 % (at most 2) at slow; 3 values from 0.071844 to 0.4531 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | as trimmed_tempco, over fixed-seed mismatch samples at the typical corner (`trimmed_tempco_mismatch`) | at most 2 % | 0.4769433 % (at most 2) at tt sample 5; 10 values from 0.076295 to 0.47694 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | frequency change over the analog supply range, 1.4 to 1.6 V (`supply_pushing`) | at most 0.5 % | 0.0928308 % (at most 0.5) at slow; 3 values from 0.037175 to 0.092831 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | from power-down release until the period stays within 0.5% of its settled value (`wakeup`) | at most 100 us | 27.80092 us (at most 100) at fast; 3 values from 24.789 to 27.801 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | active power, analog and logic supplies together (`active_power`) | at most 20 uW | 7.300748 uW (at most 20) at tt | mobcore extracted, other blocks schematic | met |
| mocwakeclock | analog supply current in power-down (`powerdown_current`) | at most 50 nA | 24.6808 nA (at most 50) at fast | mobcore extracted, other blocks schematic | met |
| mocwakeclock | logic supply current in power-down, reported (`powerdown_logic_leakage`) | reported nA | 273.889 nA (no limit) at fast | mobcore extracted, other blocks schematic | stretch row, measured on the schematic |
| mocwakeclock | period jitter, an estimate from .noise (`period_jitter`) | at most 20 ns | 16.11 ns (at most 20) at fast; 3 values from 11.061 to 16.11 | schematic | stretch row, met on the schematic |
| mocwakeclock | whole circuit, mid trim code: frequency reachable by trim (`function_typical`) | at least 83.3, at most 125 kHz | 99.94028 kHz (at least 83.3, at most 125) at tt | mobcore extracted, other blocks schematic | met |
| mocwakeclock | whole circuit, mid trim code: output duty cycle after READY (`function`) | at least 45, at most 55 % | 49.93075 % (at least 45, at most 55) at slow; 3 values from 49.931 to 50.002 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | phase margin of the current reference loop (`loop_stability`) | at least 45 deg | 54.6616 deg (at least 45) at fast; 3 values from 54.662 to 61.726 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | reference current after a supply ramp over that of the settled loop (`startup`) | at least 0.99, at most 1.01 | 0.999963 (at least 0.99, at most 1.01) at fast; 3 values from 0.99996 to 1 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | real-number model frequency against the transistors at the same condition (`model_agreement`) | at most 1 % | there is no [[bench]] named model yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | self-checking sequencer bench around the model (`sequencer_bench`) | at most 0 | there is no [[bench]] named seq yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | unknown outputs after reset (`sequencer_reset`) | at most 0 | there is no [[bench]] named seq yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | worst setup slack, slow and fast corners (`flow_setup`) | at least 0 ns | there is no [[bench]] named flow yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | worst hold slack, slow and fast corners (`flow_hold`) | at least 0 ns | there is no [[bench]] named flow yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | routing violations after detailed routing (`flow_route`) | at most 0 | there is no [[bench]] named flow yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | frequency at code 0 against code 32: the trim array covers at least -20% (`trim_range_low`) | at most -20 % | -22.53354 % (at most -20) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from -22.829 to -22.534 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | frequency at code 63 against code 32: the trim array covers at least +20% (`trim_range_high`) | at least 20 % | 21.0282 % (at least 20) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from 21.028 to 21.625 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | largest step across the major carry 31 to 32 (`trim_carry_step`) | at most 1 % | 0.5442922 % (at most 1) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from 0.43675 to 0.54429 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | the frequency rises across the major carry 31 to 32 (`trim_carry_monotonic`) | at least 0 % | 0.4367507 % (at least 0) at fast temp=27 vdd=1.5 vddd=1.2; 3 values from 0.43675 to 0.54429 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | published typical f(T) curve against a fresh typical run (`curve_fresh`) | at most 0.1 % | 0.0030973 % (at most 0.1) at tt | mobcore extracted, other blocks schematic | met |
| mocwakeclock | comparator delay after the crossing of ramp A, through the multiplexer (`comparator_delay_fall`) | at most 100 ns | 62.903 ns (at most 100) at fast; 3 values from 38.449 to 62.903 | schematic | met |
| mocwakeclock | comparator delay after the crossing of ramp B, through the multiplexer (`comparator_delay_rise`) | at most 100 ns | 65.64 ns (at most 100) at fast; 3 values from 57.96 to 65.64 | schematic | met |
| mocwakeclock | level shifter output with VDDD absent, from a low state: the power-down level (`shifter_safe_state`) | at least 1.3 V | 1.4 V (at least 1.3) at slow; 3 values from 1.4 to 1.6 | schematic | met |
| mocwakeclock | sequencer cells raise READY after the first full period, with no CLK pulse before it (`sequencer_ready`) | at least 1 | 1 (at least 1) at tt; 3 values from 1 to 1 | schematic | met |
| mocwakeclock | largest move of VG after the trim code steps from 31 to 32 mid-run (`trim_step_gate`) | at most 1 mV | 0.1377054 mV (at most 1) at fast; 2 values from 0.089384 to 0.13771 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | first full period after the code step against the settled period on the new code (`trim_step_period`) | at most 0.5 % | 0.3116403 % (at most 0.5) at tt; 2 values from 0.0017784 to 0.31164 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | peak of VG after power-down release over its settled value, reference alone (`reference_wake_overshoot`) | at most 10 % | 8.90584 % (at most 10) at fast; 3 values from 1.0458 to 8.9058 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | from power-down release until I_A stays within 0.25% of its settled value, reference alone (`reference_wake_settle`) | at most 65 us | 35.6419 us (at most 65) at fast; 3 values from 25.677 to 35.642 | mobcore extracted, other blocks schematic | met |
| mocwakeclock | verdict | | SIGNOFF OPEN | | |
| reference | smallest VDS - VDsat of every stack and cascode of the reference, the mirrors and the trim sources (`reference_headroom`) | at least 40 mV | 48.7892 mV (at least 40) at fast; 3 values from 48.789 to 55.249 | schematic | met |
| reference | change of the mirror current I_A over the analog supply range at DC, worst trim code (`reference_supply`) | at most 0.2 % | 0.060384 % (at most 0.2) at slow; 3 values from 0.046756 to 0.060384 | schematic | met |
| reference | spread of the mirror current I_A at 27 C over fixed-seed mismatch samples, sigma over mean (`reference_spread`) | at most 0.04 | 0.03984945 (at most 0.04) at tt, sigma/mean of 10 samples | schematic | met |
| reference | largest departure of a sample's I_A(T)/I_A(27 C) from the typical one at -20 and 85 C (`reference_drift`) | at most 0.45 % | 0.343874 % (at most 0.45) at tt sample 5; 10 values from 0.022456 to 0.34387 | schematic | met |
| reference | input offset of the reference loop amplifier over fixed-seed mismatch samples, sigma (`amplifier_offset`) | at most 1 mV | 0.7456271 mV (at most 1) at tt, sigma of 10 samples | schematic | met |
| reference | verdict | | SIGNOFF PASS | | |
| mobcore | CA against CB at 1.25 V and 100 kHz, each with the other ramp node held, core alone (`ramp_capacitor_match`) | at most 0.5 % | 0.02101233 % (at most 0.5) at slow; 3 values from 0.019697 to 0.021012 | mobcore extracted | met |
| mobcore | `corners` | | tt, slow, fast | | met |
| mobcore | verdict | | SIGNOFF PASS | | |

<!-- end of results table -->

In the Netlist column, "mobcore extracted" means that the bench simulated the drawn core from its extracted layout (`build/layout/mobcore.gds`, capacitance only) and every other block from its schematic; `signoff` itself words every such run as "on the schematic", because the other blocks are not drawn. After that run the crossings were rerun and recorded (`doc/crossings.rst`), and four changes reached the sign-off's inputs, none of them yet run by a whole `.ci/run`: `make signoff` gives the small configurations one core and the whole circuit the others; `trim` and `ftemp` step the codes of a search inside one run, which gave the same frequencies as separate runs within 0.0003 % (code 32 at tt: 99.9405 kHz stepped from code 31, 99.9402 kHz alone, `signoff sim`, mobcore extracted); `osc`, `push` and `power` end their record after the settling time and 3.2 periods estimated for the run's temperature instead of at 90 us (`osc` at tt: 99.94019 kHz over 66.7 us against 99.94028 kHz over 90 us); and `wake` runs codes 0 and 63 in place of code 31, settling within 0.5 % 30.5, 30.8 and 33.9 us after PD falls at tt, slow and fast, the slower code at each (`signoff sim`, mobcore extracted, other blocks schematic). The wakeup row above is therefore that of code 31.

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool, which is installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole circuit at the typical corner and print its frequency:

    make osc

Run the tests and the whole sign-off, as CI does:

    make ci

Both commands install the Python packages they need. `make ci` synthesises the sequencer, runs the pytest suite and the sequencer testbench in Icarus, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `make signoff` runs the whole circuit with `signoff run -j` of all cores but one, and beside it the drawn core and the reference in turn on the last core (`CORES=N` and `SMALL_CORES=N` set the counts). The clean-clone run of commit 7dea80a took 172 minutes on 8 cores and about 1,070 CPU-minutes in all (CPU summed over every process it started, sampled every 2 s), far above the 30 minutes and about 200 CPU-minutes aimed at, and the tree of commit cca5abd, whose sign-off inputs are those of commit 7dea80a, ran past CI's limit of 7,200 s (`doc/failures/ci-time-limit.rst`). Most of it is the whole-circuit runs of `trim` and `ftemp`, each of which lets the reference loop settle for 36 to 47 simulated microseconds before it judges a period, at about 14 ms of CPU a time step on that machine (`doc/failures/whole-circuit-step-bursts.rst`). Since then the small configurations run on one core instead of two, `osc`, `push` and `power` stop their records by temperature, `trim` is four runs instead of six or seven and `ftemp` six instead of seven or eight, because the codes of a search step inside one run, and `wake` runs codes 0 and 63 in place of code 31. That tree has not been timed by a whole `.ci/run`.

`make curve` refits the published typical f(T) curve in `data/ftemp_typical.json` from a fresh typical `ftemp` run. Run it after any change that moves the frequency, and commit the file. The row `curve_fresh` fails when the file no longer matches the circuit.

`make scan` runs all 64 trim codes at tt on settled periods, stepping the code within four runs on four cores, and writes `doc/trim-scan.rst`. It takes about an hour and is not part of CI. `make crossings` runs the block benches and `osc` at the crossings of the supply, temperature, process and passive ranges and writes `doc/crossings.rst`. `make layout` builds the GDS of the drawn core from `layout/mobcore.tcl`, and `make layout-png` its picture in `doc/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top `wakeclock` and top `mocwakeclock` |
| layout/ | the Magic script that draws mobcore from the kit's device generators |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer and its conversion to a SPICE netlist, the crossings runner and its page, the trim scan page, the layout picture and the README's results table |
| benches/ | ngspice testbenches, one a figure of the specification |
| python/mocwakeclock/ | the waveform measurement, the trim search and the temperature sweep |
| signoff/ | the sign-off configurations (whole circuit, drawn core, reference at DC), the locked limits and the pending list |
| crossings/ | the crossing corners, outside CI, and the results behind `doc/crossings.rst` |
| tests/ | pytest tests of the measurement, the sequencer testbench and their cases |
| doc/ | the design review, the layout, the crossings and the trim scan, and notes on design failures with their causes and fixes |
| data/ | the published typical f(T) curve, written by `make curve` |
