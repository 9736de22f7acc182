# Whole-circuit ngspice sessions for command benches

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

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
WORKERS = 4


def session(name, runs, stop_us, supplies=None):
    """Simulate each (code, temp), each in its own ngspice run, and return their frequencies in kHz.

    Up to four runs go side by side, one thread each. A run that ngspice stops (the kit's PSP
    models can return NaN at a comparator edge) is simulated again with a shorter step limit.
    """
    print(f"{name}: {len(runs)} runs", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(attempts, f"{name}_{index}", run, stop_us, supplies) for index, run in enumerate(runs)]
    return [job.result() for job in jobs]


def attempts(name, run, stop_us, supplies):
    code, temp = run
    for attempt, limit in enumerate(STEP_LIMITS):
        found = simulate(f"{name}_{attempt}", code, temp, stop_us, supplies, limit)
        if found is not None:
            print(f"{name}: code {code:2d} at {temp:g} C: {found:.4f} kHz", flush=True)
            return found
        print(f"{name}: code {code} at {temp:g} C stopped with a {limit}s step limit", flush=True)
    raise SimulationError(f"{name}: code {code} at {temp:g} C stopped in every attempt "
                          f"(step limits {', '.join(STEP_LIMITS)}), see the logs in {os.environ['SIGNOFF_DIR']}")


def simulate(name, code, temp, stop_us, supplies, step_limit):
    """One ngspice run; None where it wrote no complete waveform."""
    env = environment()
    folder = env["SIGNOFF_DIR"]
    write_spiceinit(folder)

    # Build the deck
    bits = code_bits(code)
    wave = f"{name}.txt"
    lines = [
        f"mocwakeclock {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/wakeclock.spice",
        f".include {ROOT}/cells/mocwakeclock.spice",
        ".param pd0=0 tpd=10n " + " ".join(f"{key}={value}" for key, value in bits.items()),
        f".include {ROOT}/benches/include/harness.sp",
        f".include {ROOT}/benches/include/settled.sp",
        ".control",
        f"save v({CLOCK})",
        f"option temp={temp}",
    ]
    if supplies:
        lines.append(f"alter @esupa[gain] = {supplies[0]}")
        lines.append(f"alter @esupd[gain] = {supplies[1]}")
    lines += [f"tran 5n {stop_us}u 0 {step_limit} uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} v({CLOCK})", ".endc", ".end"]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Run and measure
    path = os.path.join(folder, wave)
    if os.path.exists(path):
        os.remove(path)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    try:
        figures = dict(measure.measure_osc(measure.read_wave(path), CLOCK, periods=1))
    except measure.MeasureError as error:
        print(f"{name}: no period, ngspice exit {result.returncode} ({error})", flush=True)
        return None
    return figures["freq_khz"]
