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

The table below is written by `scripts/results_table.py` from the `report.json` files of a clean-clone `.ci/run`, which runs `signoff run` on each configuration in `signoff/`: the drawn core alone (`mobcore`) and the whole circuit (`mocwakeclock`). Each result is the line that `signoff` printed for the row: the worst value, where it was found, and the spread over the corners or the mismatch samples. The Netlist column says which netlist the row's bench simulated. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.

<!-- results table: written by scripts/results_table.py -->
<!-- end of results table -->

Every block of the whole circuit is simulated from its schematic. `signoff` words these runs as "on the schematic". The long benches (`trim`, `ftemp`, `push`, `wake`, `codestep`) run the sequencer in Icarus co-simulation with kit cells at its boundary, and `osc`, `power` and `pd` run its gate netlist on kit cells. `osc` runs its condition both ways, and the rows `cosim_frequency` and `cosim_duty` hold the two within 0.05 % and 0.5 points. The drawn core is judged alone (`mobcore`: DRC, LVS, area and the match of its two capacitors on the extracted netlist). The trim is not yet judged on the extracted core, and the reference's DC rows (`reference/reference.toml`) run outside CI. Both stand in `signoff/pending`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.4 to 1.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | common ground |
| VR | input | 0.12 V | V_R from the chip reference |
| VR1 | input | 1.35 V | precharge level V_r1 |
| VR2 | input | 1.15 V | comparator threshold V_r2 |
| PD | input | VDDD | power-down, active high. It is the only reset, so you must hold it high while the supplies ramp |
| TRIM[5:0] | input | VDDD | trim code, frequency rises with the code. It is followed in power-down, held from PD release, and taken again a few nanoseconds after the end of each ramp A |
| CLK | output | VDDD | clock, held low until READY |
| READY | output | VDDD | high from the end of the first full period after PD falls |

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Yosys, Icarus Verilog, Magic, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool, which is installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole circuit at the typical corner and print its frequency:

    make osc

Run the tests and the whole sign-off, as CI does:

    make ci

Both commands install the Python packages they need. `make ci` synthesises the sequencer, builds its co-simulation image, runs the pytest suite and the sequencer testbench in Icarus, draws the core, runs `signoff run -j` of every core on each configuration in `signoff/` in turn, and prints `signoff/pending`. `.ci/run` prints its wall time and the CPU time of everything it started at its end. The time of a sign-off goes almost all into whole-circuit transients, and `doc/simulation-cost.rst` gives their profile and count.

`make curve` refits the published typical f(T) curve in `data/ftemp_typical.json` from a fresh typical `ftemp` run. Run it after any change that moves the frequency, and commit the file. The row `curve_fresh` fails when the file no longer matches the circuit.

`make reference` runs the reference at DC (`reference/reference.toml`: headroom, supply, I_A spread and drift, amplifier offset, and a planted circuit fault). It needs over an hour of CPU and is not part of CI. `make scan` runs all 64 trim codes at tt on settled periods, in sixteen co-simulated runs side by side, and writes `doc/trim-scan.rst`. `make crossings` runs the block benches and `osc` at the crossings of the supply, temperature, process and passive ranges and writes `doc/crossings.rst`. Neither is part of CI. `make layout` builds the GDS of the drawn core from `layout/mobcore.tcl`, and `make layout-png` its picture in `doc/`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top `wakeclock` and top `mocwakeclock` |
| layout/ | the Magic script that draws mobcore from the kit's device generators |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer and its conversion to a SPICE netlist, the crossings runner and its page, the trim scan page, the layout picture and the README's results table |
| benches/ | ngspice testbenches, one a figure of the specification, and in `benches/cosim/` the co-simulated top, its bridges and the Icarus wrapper of the sequencer |
| python/mocwakeclock/ | the waveform measurement, the ngspice runs of the command benches, the trim search and the temperature sweep |
| signoff/ | the sign-off configurations that CI runs (whole circuit, drawn core), the locked limits and the pending list |
| reference/ | the configuration of the reference at DC, run by `make reference` outside CI |
| crossings/ | the crossing corners, outside CI, and the results behind `doc/crossings.rst` |
| tests/ | pytest tests of the measurement, the sequencer testbench and their cases |
| doc/ | the design review, the simulation cost, the layout, the crossings and the trim scan, and notes on design failures with their causes and fixes |
| data/ | the published typical f(T) curve, written by `make curve` |
