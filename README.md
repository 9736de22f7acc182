# mocwakeclock

mocwakeclock is a 100 kHz crystal-less wake-up clock for battery-powered wireless sensor chips on IHP SG13G2. It is a relaxation oscillator whose period is set by electron mobility, after the technique of *A Low-Voltage Mobility-Based Frequency Reference for Crystal-Less ULP Radios* (Sebastiano et al., IEEE Journal of Solid-State Circuits, 2009, Section II). It is trimmed once at 27 C with a 6-bit code and draws nanoamps in power-down.

Matched long-channel NMOS M1 and M3 in a loop closed by an op-amp set I1 = muCox (W1/2L1) k V_R^2. Mirrors MA and MB copy four times I1, trimmed by a binary array, into two MOS capacitors of the same oxide, which are discharged in turn from V_r1 to V_r2. Cox cancels, so the frequency follows mobility and the host corrects the resulting f(T) law with its own temperature sensor. A chopped comparator watches the ramps and a sequencer of sg13g2 standard cells runs the switches.

```
VR ──► refloop (op-amp, P-mirror, start-up) ──VG──► mobcore: M1 M3 | MA MB + trim splitters | CA CB
                                                       │ DA DB TA TB     │ VA VB
VR1 ──► rampsw (precharge, steering, DUMP clamp), trimsw ◄┘                ▼
VR2 ─────────────────────────────────────────► chopmux ──► comparator ──► CMP
PD, TRIM[5:0] ──► sequencer (sg13g2 cells, VDDD) ◄──────────────────────────┘ ──► CLK, READY
                      └──► lshift x 6, lshiftstatic x 6 (1.2 V to 1.5 V) ──► rampsw, trimsw, chopmux, refloop, comparator
                           ▲ vdddabsent (one detector forces the power-down levels while VDDD is absent)
                      ◄── sense x 2 (SEL and steering levels back on VDDD)
```

## Results

The table below is written by `scripts/results_table.py` from the `report.json` files of a clean-clone `.ci/run`, which runs `signoff run` on each configuration in `signoff/`: the drawn core alone (`mobcore`), the level shifters alone (`shifters`) and the whole circuit (`mocwakeclock`). Each result is the line that `signoff` printed for the row: the worst value, where it was found, and the spread over the corners or the mismatch samples. The Netlist column says which netlist the row's bench simulated. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.

<!-- results table: written by scripts/results_table.py -->

Clean-clone `.ci/run` of commit 4891710 on 2026-12-24: 27 minutes on 8 cores, 143 CPU-minutes in all. Corners tt (1.5 V, 1.2 V, 27 C), slow (ss, 1.4 V, 1.08 V, -20 C), fast (ff, 1.6 V, 1.32 V, 85 C); mismatch rows over ten fixed-seed samples at tt.

| Configuration | Row | Limit | Result as signoff printed it | Netlist | Status |
|---|---|---|---|---|---|
| mocwakeclock | 27 C frequency after trim at the best code, nominal supplies, off 100 kHz (extracted core) (`trim_accuracy`) | at most 0.5 % | 0.2561465 % (at most 0.5) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from 0.12653 to 0.25615 | schematic | met |
| mocwakeclock | largest departure from the trimmed typical f(T) law, -20 to 85 C, after a one-point trim at 27 C (`trimmed_tempco`) | at most 2 % | 0.5920464 % (at most 2) at slow; 3 values from 0.14946 to 0.59205 | schematic | met |
| mocwakeclock | as trimmed_tempco, over fixed-seed mismatch samples at the typical corner (`trimmed_tempco_mismatch`) | at most 2 % | 0.5309495 % (at most 2) at tt sample 1; 10 values from 0.12396 to 0.53095 | schematic | met |
| mocwakeclock | frequency change over the analog supply range, 1.4 to 1.6 V (`supply_pushing`) | at most 0.5 % | 0.06356908 % (at most 0.5) at tt; 3 values from 0.048802 to 0.063569 | schematic | met |
| mocwakeclock | from power-down release until the period stays within 0.5% of its settled value (`wakeup`) | at most 100 us | 33.64546 us (at most 100) at fast; 3 values from 29.836 to 33.645 | schematic | met |
| mocwakeclock | active power, analog and logic supplies together (`active_power`) | at most 20 uW | 7.266367 uW (at most 20) at tt | schematic | met |
| mocwakeclock | analog supply current in power-down (`powerdown_current`) | at most 50 nA | 2.68447 nA (at most 50) at fast | schematic | met |
| mocwakeclock | logic supply current in power-down, reported (`powerdown_logic_leakage`) | reported nA | 273.889 nA (no limit) at fast | schematic | stretch row, measured on the schematic |
| mocwakeclock | period jitter, an estimate from .noise (`period_jitter`) | at most 20 ns | 16.11 ns (at most 20) at fast; 3 values from 11.061 to 16.11 | schematic | stretch row, failing: the estimate counts only the comparator's input noise, and the ramp current's own noise takes the period jitter past 20 ns |
| mocwakeclock | whole circuit, mid trim code: frequency reachable by trim (`function_typical`) | at least 83.3, at most 125 kHz | 102.6735 kHz (at least 83.3, at most 125) at tt | schematic | met |
| mocwakeclock | whole circuit, mid trim code: output duty cycle after READY (`function`) | at least 45, at most 55 % | 49.92655 % (at least 45, at most 55) at slow; 3 values from 49.927 to 49.998 | schematic | met |
| mocwakeclock | phase margin of the current reference loop (`loop_stability`) | at least 45 deg | 54.8111 deg (at least 45) at fast; 3 values from 54.811 to 61.75 | schematic | met |
| mocwakeclock | reference current after a supply ramp over that of the settled loop (`startup`) | at least 0.99, at most 1.01 | 0.999988 (at least 0.99, at most 1.01) at fast; 3 values from 0.99999 to 1 | schematic | met |
| mocwakeclock | real-number model frequency against the transistors at the same condition (`model_agreement`) | at most 1 % | there is no [[bench]] named model yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | self-checking sequencer bench around the model (`sequencer_bench`) | at most 0 | there is no [[bench]] named seq yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | unknown outputs after reset (`sequencer_reset`) | at most 0 | there is no [[bench]] named seq yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | worst setup slack, slow and fast corners (`flow_setup`) | at least 0 ns | there is no [[bench]] named flow yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | worst hold slack, slow and fast corners (`flow_hold`) | at least 0 ns | there is no [[bench]] named flow yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | routing violations after detailed routing (`flow_route`) | at most 0 | there is no [[bench]] named flow yet | not built | open, listed in signoff/pending (fail) |
| mocwakeclock | frequency with the sequencer in co-simulation against the transistor sequencer, mid code (`cosim_frequency`) | at most 0.05 % | 0.009090678 % (at most 0.05) at slow; 3 values from 0.0063114 to 0.0090907 | schematic | met |
| mocwakeclock | lowest gate level of the ramp capacitors over settled periods, comparator overshoot included, above the capacitor device's own threshold (`capacitor_overdrive`) | at least 0.3 V | 0.5065561 V (at least 0.3) at slow; 3 values from 0.50656 to 0.67853 | schematic | met |
| mocwakeclock | output duty cycle with the sequencer in co-simulation against the transistor sequencer, mid code (`cosim_duty`) | at most 0.5 points | 0.006162461 points (at most 0.5) at slow; 3 values from 0.00011233 to 0.0061625 | schematic | met |
| mocwakeclock | frequency at code 0 against code 32: the trim array covers at least -20% (`trim_range_low`) | at most -20 % | -22.30964 % (at most -20) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from -22.407 to -22.31 | schematic | met |
| mocwakeclock | frequency at code 63 against code 32: the trim array covers at least +20% (`trim_range_high`) | at least 20 % | 21.30404 % (at least 20) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from 21.304 to 21.5 | schematic | met |
| mocwakeclock | largest step across the major carry 31 to 32 (`trim_carry_step`) | at most 1 % | 0.6438442 % (at most 1) at slow temp=27 vdd=1.5 vddd=1.2; 3 values from 0.60318 to 0.64384 | schematic | met |
| mocwakeclock | the frequency rises across the major carry 31 to 32 (`trim_carry_monotonic`) | at least 0 % | 0.6031808 % (at least 0) at fast temp=27 vdd=1.5 vddd=1.2; 3 values from 0.60318 to 0.64384 | schematic | met |
| mocwakeclock | 27 C trim code of each mismatch sample: inside 1 to 62, a code of the array left at each end (`trim_code_mismatch`) | at least 1, at most 62 | 17 (at least 1, at most 62) at tt sample 5; 10 values from 17 to 44 | schematic | met |
| mocwakeclock | 27 C frequency of each mismatch sample after its trim, off 100 kHz (`trim_accuracy_mismatch`) | at most 0.5 % | 0.2930754 % (at most 0.5) at tt sample 3; 10 values from 0.094442 to 0.29308 | schematic | met |
| mocwakeclock | published typical f(T) curve against a fresh typical run (`curve_fresh`) | at most 0.1 % | 0.009726419 % (at most 0.1) at tt | schematic | met |
| mocwakeclock | comparator delay after the crossing of ramp A, through the multiplexer (`comparator_delay_fall`) | at most 100 ns | 62.903 ns (at most 100) at fast; 3 values from 38.449 to 62.903 | schematic | met |
| mocwakeclock | comparator delay after the crossing of ramp B, through the multiplexer (`comparator_delay_rise`) | at most 100 ns | 65.64 ns (at most 100) at fast; 3 values from 57.96 to 65.64 | schematic | met |
| mocwakeclock | period change from the comparator delays over VDDA 1.4 to 1.6 V, the share of the pushing budget given to them (`comparator_supply_tracking`) | at most 0.1 % | 0.02651 % (at most 0.1) at fast; 3 values from 0.01556 to 0.02651 | schematic | met |
| mocwakeclock | analog supply current in power-down with VDDD at 1.08 V (`powerdown_vddd_low`) | at most 5 nA | 2.68447 nA (at most 5) at fast | schematic | met |
| mocwakeclock | sequencer cells raise READY after the first full period, with no CLK pulse before it (`sequencer_ready`) | at least 1 | 1 (at least 1) at tt; 3 values from 1 to 1 | schematic | met |
| mocwakeclock | largest move of VG after the trim code steps from 31 to 32 mid-run (`trim_step_gate`) | at most 1 mV | 0.02697586 mV (at most 1) at fast; 2 values from 0.019213 to 0.026976 | schematic | met |
| mocwakeclock | first full period after the code step against the settled period on the new code (`trim_step_period`) | at most 0.5 % | 0.008783221 % (at most 0.5) at fast; 2 values from 0.0066949 to 0.0087832 | schematic | met |
| mocwakeclock | peak of VG after power-down release over its settled value, reference alone (`reference_wake_overshoot`) | at most 10 % | 8.7401 % (at most 10) at fast; 3 values from 0.9387 to 8.7401 | schematic | met |
| mocwakeclock | from power-down release until I_A stays within 0.25% of its settled value, reference alone (`reference_wake_settle`) | at most 65 us | 35.5743 us (at most 65) at fast; 3 values from 25.819 to 35.574 | schematic | met |
| mocwakeclock | edges sent through the co-simulation bridges, level shifter and sense cell that do not come back within the checker's bound (`boundary_edges_lost`) | at most 0 | 0 (at most 0) at tt; 3 values from 0 to 0 | schematic | met |
| mocwakeclock | verdict | | SIGNOFF OPEN | | |
| mobcore | CA against CB at 1.25 V and 100 kHz, each with the other ramp node held, core alone (`ramp_capacitor_match`) | at most 0.5 % | 0.02101233 % (at most 0.5) at slow; 3 values from 0.019697 to 0.021012 | mobcore extracted | met |
| mobcore | `corners` | | tt, slow, fast | | met |
| mobcore | verdict | | SIGNOFF PASS | | |
| shifters | level shifter output with VDDD absent, from a low state: the power-down level (`shifter_safe_state`) | at least 1.3 V | 1.4 V (at least 1.3) at slow; 3 values from 1.4 to 1.6 | schematic | met |
| shifters | latch-only trim shifter output with VDDD absent, from a low state: the power-down level (`trim_shifter_safe_state`) | at least 1.3 V | 1.399999 V (at least 1.3) at slow; 3 values from 1.4 to 1.6 | schematic | met |
| shifters | verdict | | SIGNOFF PASS | | |

<!-- end of results table -->

Every block of the whole circuit is simulated from its schematic. `signoff` words these runs as "on the schematic". The long benches (`trim`, `ftemp`, `push`, `wake`, `codestep`) run the sequencer in Icarus co-simulation with kit cells at its boundary, and `osc`, `power` and `pd` run its gate netlist on kit cells. `osc` runs its condition both ways, and the rows `cosim_frequency` and `cosim_duty` hold the two within 0.05 % and 0.5 points. The drawn core is judged alone (`mobcore`: DRC, LVS, area and the match of its two capacitors on the extracted netlist), and so are the level shifters' power-down states (`shifters`), where a planted fault in the trim shifter's detector pull-down must be caught. The trim is not yet judged on the extracted core, and the reference's DC rows (`reference/reference.toml`) run outside CI. Both stand in `signoff/pending`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.4 to 1.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | common ground |
| VR | input | 0.12 V | V_R from the chip reference |
| VR1 | input | 1.35 V | precharge level V_r1. It recharges a ramp capacitor of about 13 pF every half period |
| VR2 | input | 1.15 V | comparator threshold V_r2 |
| PD | input | VDDD | power-down, active high. It is the only reset, so you must hold it high while the supplies ramp |
| TRIM[5:0] | input | VDDD | trim code, frequency rises with the code. It is followed in power-down, held from PD release, and taken again a few nanoseconds after the end of each ramp A |
| CLK | output | VDDD | clock, held low until READY |
| READY | output | VDDD | high from the end of the first full period after PD falls |

Drive VR, VR1 and VR2 from sources of at most 10 kOhm each, as the testbenches do.

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Yosys, Icarus Verilog, Magic, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool, which is installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole circuit at the typical corner and print its frequency:

    make osc

Run the tests and the whole sign-off, as CI does:

    make ci

Both commands install the Python packages they need. `make ci` synthesises the sequencer, builds its co-simulation image, runs the pytest suite and the sequencer testbench in Icarus, draws the core, runs `signoff run -j` of every core on each configuration in `signoff/` in turn, and prints `signoff/pending`. `.ci/run` prints its wall time and the CPU time of everything it started at its end. The time of a sign-off goes almost all into whole-circuit transients, and `doc/simulation-cost.rst` gives their profile and count.

`make curve` refits the published typical f(T) curve in `data/ftemp_typical.json` from a fresh typical `ftemp` run. Run it after any change that moves the frequency, and commit the file. The row `curve_fresh` fails when the file no longer matches the circuit.

`make reference` runs the reference at DC (`reference/reference.toml`: headroom, supply, I_A spread and drift, amplifier offset, the step of I_A across the major carry over the mismatch samples, and a planted circuit fault). It needs over an hour of CPU and is not part of CI. Its run at commit 4891710 (schematic, tt, slow, fast and ss at 85 C and 1.6 V) met the headroom (46.5 to 55.2 mV, at least 40), the supply (0.031 to 0.060 %, at most 0.2), the spread (3.985 % sigma/mean, at most 4), the drift (0.344 %, at most 0.45) and the offset (0.746 mV sigma, at most 1.0) rows, and missed `trim_carry_mismatch` (-0.041 to 1.239 % against 0.3 to 1.0 %), which stands in `signoff/pending`. `make scan` runs all 64 trim codes at tt on settled periods, in sixteen co-simulated runs, four at a time unless `SCAN_JOBS` asks for another count, and writes `doc/trim-scan.rst`. `make crossings` runs the block benches and `osc` at the crossings of the supply, temperature, process and passive ranges and writes `doc/crossings.rst`. Neither is part of CI. `make layout` builds the GDS of the drawn core from `layout/mobcore.tcl`, and `make layout-png` its picture in `doc/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top `wakeclock` and top `mocwakeclock` |
| layout/ | the Magic script that draws mobcore from the kit's device generators |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer and its conversion to a SPICE netlist, the crossings runner and its page, the trim scan page, the layout picture and the README's results table |
| benches/ | ngspice testbenches, one a figure of the specification, and in `benches/cosim/` the co-simulated top, its bridges and the Icarus wrapper of the sequencer |
| python/mocwakeclock/ | the waveform measurement, the ngspice runs of the command benches, the trim search and the temperature sweep |
| signoff/ | the sign-off configurations that CI runs (whole circuit, drawn core, level shifters), the locked limits and the pending list |
| reference/ | the configuration of the reference at DC, run by `make reference` outside CI |
| crossings/ | the crossing corners, outside CI, and the results behind `doc/crossings.rst` |
| tests/ | pytest tests of the measurement, the sequencer testbench and their cases |
| doc/ | the design review, the simulation cost, the layout, the crossings and the trim scan, and notes on design failures with their causes and fixes |
| data/ | the published typical f(T) curve, written by `make curve` |
