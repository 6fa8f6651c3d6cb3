"""Runs of ngspice for the command benches, on the models and cells that signoff hands over."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def osdi_lines():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise SimulationError(f"no OSDI models in {folder}")
    return [f"osdi {path}" for path in files]


def run(name, body, directory=None, includes=()):
    """Write NAME.sp in the bench's folder, run it and return its 'name = number' lines."""
    directory = Path(directory or os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    init = directory / ".spiceinit"
    if not init.exists():
        init.write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi_lines()]) + "\n")

    lines = [f"puttank {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / path}" for path in includes]
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")

    log = directory / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives this run's own CPU time, even with other runs of the bench going on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    failures = [line for line in text.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if code != 0 or failures:
        raise SimulationError(f"{deck}: ngspice exit {code}; " + "; ".join(failures[:3]))

    figures = {"cpu_s": usage.ru_utime + usage.ru_stime}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return [figures[name] for name in names]
