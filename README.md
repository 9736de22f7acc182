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

The table below is the one that `signoff run signoff/mocwakeclock.toml` wrote in a clean clone on 2026-12-23, with every block simulated from its schematic (SPICE) netlist at the corners tt (1.5 V, 1.2 V, 27 C), slow (ss, 1.4 V, 1.08 V, -20 C) and fast (ff, 1.6 V, 1.32 V, 85 C), and over ten fixed-seed mismatch samples at tt for the mismatch row. Every period behind a frequency was shown settled (successive periods within 0.02%). That run ended SIGNOFF FAIL, because the pending list it was given did not yet hold the rows of its two stopped runs. Those rows were added from its report afterwards, with no second clean-clone run. Nothing here is signed off, and every row that missed or could not be measured stands in `signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 27 C frequency after trim at the best code, nominal supplies, off 100 kHz (extracted core) | at most 0.5 |  | % |  |  |  | not measured |
| largest departure from the trimmed typical f(T) law, -20 to 85 C, after a one-point trim at 27 C | at most 2 |  | % |  |  |  | not measured |
| as trimmed_tempco, over fixed-seed mismatch samples at the typical corner | at most 2 | 1.3852 | % | tt sample 4 | 0.28653 | 1.3852 | met on the schematic |
| frequency change over the analog supply range, 1.4 to 1.6 V | at most 0.5 | 0.73504 | % | slow | 0.39102 | 0.73504 | missed on the schematic |
| from power-down release until the period stays within 0.5% of its settled value | at most 100 | 22.235 | us | slow | 13.11 | 22.235 | met on the schematic |
| active power, analog and logic supplies together | at most 20 | 6.7179 | uW | tt | 6.7179 | 6.7179 | met on the schematic |
| analog supply current in power-down | at most 50 | 24.579 | nA | fast | 24.579 | 24.579 | met on the schematic |
| logic supply current in power-down, reported | no limit | 273.89 | nA | fast | 273.89 | 273.89 | measured on the schematic (stretch) |
| period jitter, an estimate from .noise | at most 20 | 16.11 | ns | fast | 11.061 | 16.11 | met on the schematic (stretch) |
| whole circuit, mid trim code: frequency reachable by trim | at least 83.3, at most 125 | 104.07 | kHz | tt | 104.07 | 104.07 | met on the schematic |
| whole circuit, mid trim code: output duty cycle after READY | at least 45, at most 55 | 49.926 | % | slow | 49.926 | 49.998 | met on the schematic |
| phase margin of the current reference loop | at least 45 | 59.4 | deg | fast | 59.4 | 71.164 | met on the schematic |
| reference current after a supply ramp over that of the settled loop | at least 0.99, at most 1.01 | 0.99999 |  | fast | 0.99999 | 1 | met on the schematic |
| real-number model frequency against the transistors at the same condition | at most 1 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| frequency at code 0 against code 32: the trim array covers at least -20% | at most -20 |  | % |  |  |  | not measured |
| frequency at code 63 against code 32: the trim array covers at least +20% | at least 20 |  | % |  |  |  | not measured |
| largest step across the major carry 31 to 32 | at most 1 |  | % |  |  |  | not measured |
| the frequency rises across the major carry 31 to 32 | at least 0 |  | % |  |  |  | not measured |
| published typical f(T) curve against a fresh typical run | at most 0.1 | 2.4434e-05 | % | tt | 2.4434e-05 | 2.4434e-05 | met on the schematic |
| comparator delay after the crossing of ramp A, through the multiplexer | at most 100 | 62.903 | ns | fast | 38.449 | 62.903 | met on the schematic |
| comparator delay after the crossing of ramp B, through the multiplexer | at most 100 | 65.64 | ns | fast | 57.96 | 65.64 | met on the schematic |
| level shifter output with VDDD absent, from a low state: the power-down level | at least 1.3 | 1.4 | V | slow | 1.4 | 1.6 | met on the schematic |
| sequencer cells raise READY after the first full period, with no CLK pulse before it | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest move of VG after the trim code steps from 31 to 32 mid-run | at most 1 | 0.27461 | mV | fast | 0.24466 | 0.27461 | met on the schematic |
| first full period after the code step against the settled period on the new code | at most 0.5 | 0.28117 | % | tt | 0.00014114 | 0.28117 | met on the schematic |

The trim rows and trimmed_tempco show as not measured because ngspice stopped with NaN in one run each at the fast corner (`doc/failures/whole-circuit-nan.rst`). At tt and slow the same runs gave, on the schematic: trim error 0.116 % (tt, code 26) and 0.148 % (slow, code 27), trim range -21.87 % to +21.41 % (tt) and -21.70 % to +21.21 % (slow), carry 31 to 32 of 0.455 % (tt) and 0.505 % (slow), and a largest departure from the published curve of 0.136 % (tt) and 0.261 % (slow), from benches `trim` and `ftemp`. Sample 4 of the mismatch run needed code 0 and still missed 100 kHz by 1.37 %, because the reference's mismatch is larger than planned.

At tt the whole circuit runs at 104.07 kHz at code 32 with 49.95 % duty (bench `osc`), draws 6.72 uW from both supplies (`power`), and settles within 0.5 % 16.7 us after PD falls (`wake`, 22.2 us at slow). In power-down at the fast corner it draws 24.6 nA from VDDA (with VDDD at 1.08 V, the worst of the three logic-supply cases) and 274 nA from VDDD (`pd`). The reference loop has 59 to 71 degrees of phase margin (`loop`). A whole-circuit run costs about 3 s of CPU a simulated microsecond at tt.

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

Both commands install the Python packages they need. `make ci` synthesises the sequencer, runs the pytest suite and the sequencer testbench in Icarus, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Its clean-clone run took 78 minutes on 8 cores, above the 30 minutes aimed at, mostly in the whole-circuit runs of `ftemp` (eight for each corner and sample) over the corners and the ten mismatch samples.

`make curve` refits the published typical f(T) curve in `data/ftemp_typical.json` from a fresh typical `ftemp` run. Run it after any change that moves the frequency, and commit the file. The row `curve_fresh` fails when the file no longer matches the circuit.

`make scan` runs all 64 trim codes at tt on settled periods and prints the step table. It takes about 64 whole-circuit runs and is not part of CI.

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
| data/ | the published typical f(T) curve, written by `make curve` |
