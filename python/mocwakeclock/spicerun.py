# Whole-circuit ngspice sessions for command benches

import os
import subprocess

from . import measure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CLOCK = "xdut.cmp"


class SimulationError(Exception):
    pass


def code_bits(code):
    if not 0 <= code <= 63:
        raise SimulationError(f"trim code {code} is outside 0 to 63")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(6)}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# step limits tried in turn for a run that stopped with NaN
STEP_LIMITS = ["20n", "10n", "5n"]


def session(name, runs, stop_us, supplies=None):
    """Simulate each (code, temp) in one ngspice session and return their frequencies in kHz.

    A run that ngspice stops (the kit's PSP models can return NaN at a comparator edge) is
    simulated again on its own with a shorter step limit, at most twice.
    """
    frequencies = simulate(name, runs, stop_us, supplies, STEP_LIMITS[0])
    for index, found in enumerate(frequencies):
        for attempt, limit in enumerate(STEP_LIMITS[1:], start=1):
            if found is not None:
                break
            code, temp = runs[index]
            print(f"{name}: code {code} at {temp:g} C stopped, again with a {limit}s step limit", flush=True)
            (found,) = simulate(f"{name}_{index}_retry{attempt}", [runs[index]], stop_us, supplies, limit)
        if found is None:
            code, temp = runs[index]
            raise SimulationError(f"{name}: code {code} at {temp:g} C stopped in every attempt "
                                  f"(step limits {', '.join(STEP_LIMITS)}), see the logs in {os.environ['SIGNOFF_DIR']}")
        frequencies[index] = found
    return frequencies


def simulate(name, runs, stop_us, supplies, step_limit):
    """One ngspice session; None for each run that wrote no complete waveform."""
    env = environment()
    folder = env["SIGNOFF_DIR"]
    write_spiceinit(folder)

    # Build the deck
    first = code_bits(runs[0][0])
    lines = [
        f"mocwakeclock {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/wakeclock.spice",
        f".include {ROOT}/cells/mocwakeclock.spice",
        ".param pd0=0 tpd=10n " + " ".join(f"{key}={value}" for key, value in first.items()),
        f".include {ROOT}/benches/include/harness.sp",
        f".include {ROOT}/benches/include/settled.sp",
        ".control",
        f"save v({CLOCK})",
    ]
    if supplies:
        lines.append(f"alter vsupa dc={supplies[0]}")
        lines.append(f"alter vsupd dc={supplies[1]}")
    files = []
    for index, (code, temp) in enumerate(runs):
        bits = code_bits(code)
        lines.append("alterparam " + " ".join(f"{key}={value}" for key, value in bits.items()))
        lines.append("reset")
        lines.append(f"option temp={temp}")
        lines.append(f"tran 5n {stop_us}u 0 {step_limit} uic")
        wave = f"{name}_{index}.txt"
        files.append(wave)
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} v({CLOCK})"]
    lines += [".endc", ".end"]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Run and measure
    for wave in files:
        path = os.path.join(folder, wave)
        if os.path.exists(path):
            os.remove(path)
    print(f"{name}: {len(runs)} runs in one ngspice session", flush=True)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    frequencies = []
    for (code, temp), wave in zip(runs, files):
        path = os.path.join(folder, wave)
        try:
            figures = dict(measure.measure_osc(measure.read_wave(path), CLOCK, periods=1))
        except measure.MeasureError as error:
            print(f"{name}: code {code:2d} at {temp:g} C: no period ({error})", flush=True)
            frequencies.append(None)
            continue
        frequencies.append(figures["freq_khz"])
        print(f"{name}: code {code:2d} at {temp:g} C: {figures['freq_khz']:.4f} kHz", flush=True)
    return frequencies
