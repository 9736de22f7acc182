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

The table below is the one that `signoff run signoff/mocwakeclock.toml` wrote in a clean clone on 2026-12-22, with every block simulated from its schematic (SPICE) netlist at the corners tt (1.5 V, 1.2 V, 27 C), slow (ss, 1.4 V, 1.08 V, -20 C) and fast (ff, 1.6 V, 1.32 V, 85 C). The row on the sequencer cells was judged in a later `signoff sim` run of the bench `seqcells` at the same corners, after its row was given a reason for the missing analog supply. The verdict of that run was not SIGNOFF PASS, and nothing here is signed off. Every row that missed or could not be measured stands in `signoff/pending` with its reason. The trim figures are not settled frequencies, and the kit's PSP models stopped several whole-circuit runs with NaN (`doc/failures/whole-circuit-nan.rst`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 27 C frequency after trim at the best code, nominal supplies, off 100 kHz (extracted core) | at most 0.5 | 3.7738 | % | tt temp=27 vdd=1.5 vddd=1.2 | 0.079512 | 3.7738 | missed on the schematic |
| largest departure from the trimmed typical f(T) law, -20 to 85 C, after a one-point trim at 27 C | at most 2 |  | % |  |  |  | not measured |
| as trimmed_tempco, over fixed-seed mismatch samples at the typical corner | at most 2 |  | % |  |  |  | not measured |
| frequency change over the analog supply range, 1.4 to 1.6 V | at most 0.5 |  | % |  |  |  | not measured |
| from power-down release until the period stays within 0.5% of its settled value | at most 100 |  | us |  |  |  | not measured |
| active power, analog and logic supplies together | at most 20 | 7.3199 | uW | tt | 7.3199 | 7.3199 | met on the schematic |
| analog supply current in power-down | at most 50 | 1.0077 | nA | fast | 1.0077 | 1.0077 | met on the schematic |
| logic supply current in power-down, reported | no limit | 671.62 | nA | fast | 671.62 | 671.62 | measured on the schematic (stretch) |
| period jitter, an estimate from .noise | at most 20 | 16.11 | ns | fast | 11.061 | 16.11 | met on the schematic (stretch) |
| whole circuit, mid trim code: frequency reachable by trim | at least 83.3, at most 125 | 104.01 | kHz | tt | 104.01 | 104.01 | met on the schematic |
| whole circuit, mid trim code: output duty cycle after READY | at least 45, at most 55 | 49.889 | % | slow | 49.889 | 49.989 | met on the schematic |
| phase margin of the current reference loop | at least 45 | 59.4 | deg | fast | 59.4 | 71.164 | met on the schematic |
| reference current after a supply ramp over that of the settled loop | at least 0.99, at most 1.01 | 0.99999 |  | fast | 0.99999 | 1 | met on the schematic |
| real-number model frequency against the transistors at the same condition | at most 1 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| frequency at code 0 against code 32: the trim array covers at least -20% | at most -20 | -18.804 | % | slow temp=27 vdd=1.5 vddd=1.2 | -79.002 | -18.804 | missed on the schematic |
| frequency at code 63 against code 32: the trim array covers at least +20% | at least 20 | -66.902 | % | fast temp=27 vdd=1.5 vddd=1.2 | -66.902 | 38.263 | missed on the schematic |
| largest step across the major carry 31 to 32 | at most 1 | 72.896 | % | fast temp=27 vdd=1.5 vddd=1.2 | 0.45546 | 72.896 | missed on the schematic |
| the frequency rises across the major carry 31 to 32 | at least 0 | 0.45546 | % | tt temp=27 vdd=1.5 vddd=1.2 | 0.45546 | 72.896 | met on the schematic |
| published typical f(T) curve against a fresh typical run | at most 0.1 |  | % |  |  |  | not measured |
| comparator delay after the crossing of ramp A, through the multiplexer | at most 100 | 62.903 | ns | fast | 38.449 | 62.903 | met on the schematic |
| comparator delay after the crossing of ramp B, through the multiplexer | at most 100 | 65.64 | ns | fast | 57.96 | 65.64 | met on the schematic |
| level shifter output with VDDD absent, from a low state: the power-down level | at least 1.3 | 1.4 | V | slow | 1.4 | 1.6 | met on the schematic |
| sequencer cells raise READY after the first full period, with no CLK pulse before it | at least 1 |  |  |  |  |  | not measured |

At tt the whole circuit runs at 104.01 kHz at code 32 with 49.93 % duty (bench `osc`), draws 7.3 uW from both supplies (`power`) and 1.0 nA from VDDA in power-down at the fast corner (`pd`). The reference loop has 59 to 71 degrees of phase margin (`loop`).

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

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool, which is installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole circuit at the typical corner and print its frequency:

    make osc

Run the tests and the whole sign-off, as CI does:

    make ci

Both commands install the Python packages they need. `make ci` synthesises the sequencer, runs the pytest suite and the sequencer testbench in Icarus, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Its sign-off took 36 minutes on 8 cores in a clean clone.

`make curve` refits the published typical f(T) curve in `data/ftemp_typical.json` from a fresh typical `ftemp` run. Run it after any change that moves the frequency, and commit the file.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top `wakeclock` and top `mocwakeclock` |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer and its conversion to a SPICE netlist |
| benches/ | ngspice testbenches, one a figure of the specification |
| python/mocwakeclock/ | the waveform measurement, the trim search and the temperature sweep |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement, the sequencer testbench and their cases |
| doc/ | the design review, and notes on design failures with their causes and fixes |
