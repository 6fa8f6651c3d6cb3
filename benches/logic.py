import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from puttank.tuning import search  # noqa: E402

RTL = [ROOT / "rtl/puttank_cal.sv"]
MODEL = sorted((ROOT / "model").glob("*.sv"))
PARAMETERS = ROOT / "tests/cases/model_nominal.txt"
TOOLS = ["iverilog", "vvp", "ngspice"]


class BenchError(RuntimeError):
    pass


def run(command, log, folder):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return text


def figures(text, names, log, kind=int):
    values = {}
    number = r"-?\d+" if kind is int else r"-?[\d.]+(?:[eE][-+]?\d+)?"
    for name in names:
        found = re.findall(rf"^{name} = ({number})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} is not printed exactly once in {log}")
        values[name] = kind(found[0])
    return values


def testbench(folder, source, log, names):
    image = folder / (Path(source).stem + ".vvp")
    run(["iverilog", "-g2012", "-o", image, ROOT / source, *RTL, *MODEL], f"{log}_build.log", folder)
    text = run(["vvp", "-n", image, f"+model={PARAMETERS}"], f"{log}.log", folder)
    return figures(text, names, f"{log}.log")


def cosimulation(folder):
    # d_cosim loads the vvp image named in the deck from the run folder
    run(["iverilog", "-g2012", "-o", "puttank_cal_cosim", ROOT / "tests/logic/puttank_cal_cosim.sv", *RTL],
        "cosim_build.log", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = run(["ngspice", "-b", ROOT / "benches/logic_cosim.sp"], "cosim.log", folder)
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported {errors[0].strip()!r}, see {folder / 'cosim.log'}")
    values = figures(text, ["cosim_band", "cosim_expected", "cosim_done", "cosim_failures"], "cosim.log")

    # the deck's own search against the project's, on the law's counts that it printed
    counts = figures(text, [f"law_count_{code}" for code in range(16)], "cosim.log", float)
    values["cosim_search"] = search(lambda code: counts[f"law_count_{code}"], target=500)
    if values["cosim_search"] != values["cosim_expected"]:
        values["cosim_failures"] += 1
    return values


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    calibration = testbench(folder, "tests/logic/puttank_cal_tb.sv", "calibration",
                            ["calibrations", "ties_counted", "calibration_failures"])
    for name, value in calibration.items():
        print(f"{name} = {value}")

    reset = testbench(folder, "tests/logic/puttank_cal_reset_tb.sv", "reset", ["resets", "reset_failures"])
    for name, value in reset.items():
        print(f"{name} = {value}")

    cosim = cosimulation(folder)
    for name, value in cosim.items():
        print(f"{name} = {value}")

    total = calibration["calibration_failures"] + reset["reset_failures"] + cosim["cosim_failures"]
    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
