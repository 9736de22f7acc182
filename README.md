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
```

## Results

RESULTS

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
| TRIM[5:0] | input | VDDD | trim code, frequency rises with the code, taken at the end of each ramp A |
| CLK | output | VDDD | clock, held low until READY |
| READY | output | VDDD | high from the end of the first full period after PD falls |

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool, which is installed on the project's machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole circuit at the typical corner and print its frequency:

    make osc

Run the tests and the whole sign-off, as CI does:

    make ci

Both commands install the Python packages they need. `make ci` synthesises the sequencer, runs the pytest suite and the sequencer testbench in Icarus, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. It takes about an hour on 8 cores.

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
