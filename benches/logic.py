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
NOMINAL = ROOT / "tests/cases/model_nominal.txt"
TOOLS = ["iverilog", "vvp", "ngspice"]

# Model files of the calibration testbench with its options: the band cases and ties on the nominal
# file, the recheck ties, and the trims that some calibration must end with.
CALIBRATION_RUNS = [
    ("model_nominal", ["+band_cases", "+recheck_pair=7"]),
    ("model_slope_70", ["+reach_low=15", "+reach_high=15"]),
    ("model_slope_120", ["+recheck_pair=6", "+reach_low=1", "+reach_high=14"]),
    ("model_slope_140", ["+reach_low=1", "+reach_high=14"]),
    ("model_slope_200", ["+reach_low=0", "+reach_high=0"]),
]
CALIBRATION_FIGURES = ["calibrations", "ties_counted", "recheck_ties_below", "recheck_ties_above", "undecided_steps",
                       "calibration_failures"]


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


def build(folder, source, log):
    image = folder / (Path(source).stem + ".vvp")
    run(["iverilog", "-g2012", "-o", image, ROOT / source, *RTL, *MODEL], f"{log}_build.log", folder)
    return image


def testbench(folder, image, log, names):
    text = run(["vvp", "-n", image, f"+model={NOMINAL}"], f"{log}.log", folder)
    return figures(text, names, f"{log}.log")


def rtl_thresholds():
    """The slope thresholds of the RTL's table, j = 0 first."""
    text = (ROOT / "rtl/puttank_cal.sv").read_text()
    table = re.search(r"THRESHOLDS = \{([^}]*)\}", text)
    if table is None:
        raise BenchError("no THRESHOLDS table in rtl/puttank_cal.sv")
    values = [int(value) for value in re.findall(r"16'd(\d+)", table.group(1))]
    if len(values) != 15:
        raise BenchError(f"the RTL's THRESHOLDS table holds {len(values)} values, not 15")
    return values


def cosimulation(folder):
    # d_cosim loads the vvp image named in the deck from the run folder
    run(["iverilog", "-g2012", "-o", "puttank_cal_cosim", ROOT / "tests/logic/puttank_cal_cosim.sv", *RTL],
        "cosim_build.log", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = run(["ngspice", "-b", ROOT / "benches/logic_cosim.sp"], "cosim.log", folder)
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported {errors[0].strip()!r}, see {folder / 'cosim.log'}")
    values = figures(text, ["cosim_band", "cosim_trim", "cosim_expected_band", "cosim_expected_trim", "cosim_found",
                            "cosim_first_slope_code", "cosim_second_slope_code", "cosim_first_trim", "cosim_done",
                            "cosim_failures"], "cosim.log")

    # the deck's own search against the project's, on the law's counts that it printed
    counts = figures(text, [f"law_count_{code}" for code in range(16)], "cosim.log", float)
    values["cosim_search"] = search(lambda code: counts[f"law_count_{code}"], target=500)
    if values["cosim_search"] != values["cosim_found"]:
        values["cosim_failures"] += 1

    # the deck's copy of the thresholds against the RTL's table
    copied = figures(text, [f"threshold_{index}" for index in range(15)], "cosim.log")
    values["cosim_thresholds_stale"] = int(list(copied.values()) != rtl_thresholds())
    values["cosim_failures"] += values["cosim_thresholds_stale"]
    return values


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    image = build(folder, "tests/logic/puttank_cal_tb.sv", "calibration")
    calibration = dict.fromkeys(CALIBRATION_FIGURES, 0)
    for name, options in CALIBRATION_RUNS:
        log = f"calibration_{name}.log"
        text = run(["vvp", "-n", image, f"+model={ROOT / 'tests/cases' / (name + '.txt')}", *options], log, folder)
        for figure, value in figures(text, CALIBRATION_FIGURES, log).items():
            calibration[figure] += value
        seen = re.findall(r"^trims_seen = ([01]{16})\s*$", text, re.MULTILINE)
        if len(seen) != 1:
            raise BenchError(f"trims_seen is not printed exactly once in {log}")
        trims = [str(state) for state in range(16) if seen[0][15 - state] == "1"]
        print(f"note: trims at the end of the calibrations on {name}: {' '.join(trims)}")
    for name, value in calibration.items():
        print(f"{name} = {value}")

    image = build(folder, "tests/logic/puttank_cal_reset_tb.sv", "reset")
    reset = testbench(folder, image, "reset", ["resets", "reset_failures"])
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
