#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from puttank.waveform import WaveformError, crossings, read_wrdata  # noqa: E402


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # of cornerMOSlv.lib
    temp: float
    vdd: float


CORNERS = (
    Corner("tt", "mos_tt", 27, 1.2),
    Corner("ss_cold", "mos_ss", 0, 1.08),
    Corner("ss_hot", "mos_ss", 85, 1.08),
    Corner("ff_cold", "mos_ff", 0, 1.32),
)

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTH_UM = 10.0
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
VDS = 0.6
VDS_LINEAR = 0.05
VGS_MAX = 1.2
VGS_STEP = 0.025
THRESHOLD_STEP = 0.005
THRESHOLD_CURRENTS = {  # two constant-current criteria, in A
    "w_over_l": lambda length: 0.1e-6 * WIDTH_UM / length,
    "per_width": lambda length: 0.1e-6 * WIDTH_UM,
}
OUTPUTS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")

GMID_COLUMNS = ("corner", "l_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_per_um_s", "gds_per_um_s",
                "cgg_per_um_f", "ft_hz")
VTH_COLUMNS = ("corner", "device", "l_um", "vds_v", "criterion", "id_a", "vth_v")
FO4_COLUMNS = ("corner", "vdd_v", "temp_c", "tphl_s", "tplh_s", "tpd_s")


class SimulationError(RuntimeError):
    pass


# DECKS

def probe(kind, index, output):
    return f"@n.x{kind[0]}{index}.n{DEVICES[kind]}[{output}]"


def sweep_deck(corner):
    lines = [f"gm/ID sweep of the LV devices at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp}"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{index} dn g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u ng=1")
        lines.append(f"xp{index} dp gp 0 0 sg13_lv_pmos w={WIDTH_UM}u l={length}u ng=1")

    # PMOS biased below ground, so both sweeps share one source
    lines += [f"vdn dn 0 {VDS}",
              f"vdp dp 0 {-VDS}",
              "vg g 0 0",
              "egp gp 0 g 0 -1"]

    every = [probe(kind, index, output) for kind in DEVICES for index in range(len(LENGTHS_UM)) for output in OUTPUTS]
    currents = [probe(kind, index, "ids") for kind in DEVICES for index in range(len(LENGTHS_UM))]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(every),
              f"dc vg 0 {VGS_MAX} {VGS_STEP}",
              "wrdata sweep.txt " + " ".join(every),
              f"dc vg 0 {VGS_MAX} {THRESHOLD_STEP}",
              "wrdata threshold_saturation.txt " + " ".join(currents),
              f"alter vdn dc={VDS_LINEAR}",
              f"alter vdp dc={-VDS_LINEAR}",
              f"dc vg 0 {VGS_MAX} {THRESHOLD_STEP}",
              "wrdata threshold_linear.txt " + " ".join(currents),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def fo4_deck(corner):
    vdd = corner.vdd
    lines = [f"FO4 inverter delay at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp}",
             ".options method=gear reltol=1e-4",
             "",
             ".subckt inverter in out vdd vss",
             "xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
             "xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
             ".ends",
             "",
             f"vdd vdd 0 {vdd}",
             f"vin source 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)",
             "x1 source stage1 vdd 0 inverter"]

    # two shaping stages at fanout 4, then the measured stage3
    for stage in (1, 2):
        lines.append(f"x{stage + 1} stage{stage} stage{stage + 1} vdd 0 inverter")
        lines += [f"x{stage + 1}{side} stage{stage} dummy{stage}{side} vdd 0 inverter" for side in "abc"]

    # every load of stage3 carries its own fanout of 4
    for side in "abcd":
        lines.append(f"x4{side} stage3 load{side} vdd 0 inverter")
        lines += [f"x5{side}{tail} load{side} far{side}{tail} vdd 0 inverter" for tail in "abcd"]

    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(stage2) v(stage3)",
              "tran 1p 3n 0 1p",
              "wrdata fo4.txt v(stage2) v(stage3)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def run(deck, folder, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)

    # ngspice exits 0 after many errors, so the log is read too
    trouble = [line for line in log.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
               or "aborted" in line.lower()]
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{folder / 'deck.sp'}: {trouble[0] if trouble else f'exit code {done.returncode}'}"
                              f" (see {folder / 'deck.log'})")
    missing = [name for name in outputs if not (folder / name).exists()]
    if missing:
        raise SimulationError(f"{folder / 'deck.sp'} wrote no {', '.join(missing)} (see {folder / 'deck.log'})")


# TABLES

def gmid_rows(corner, folder, kind):
    vgs, columns = read_wrdata(folder / "sweep.txt", scale="v-sweep")
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        value = {output: np.abs(columns[probe(kind, index, output)]) for output in OUTPUTS}
        current = value["ids"]
        if np.any(current <= 0):
            raise SimulationError(f"{kind} at L = {length} um and {corner.name}: drain current is zero")

        # PSP's cgg is intrinsic only. Both overlap terms are added, and the sum equals the gate
        # capacitance of an AC run at 1 MHz.
        gate = value["cgg"] + value["cgsol"] + value["cgdol"]

        for point in range(len(vgs)):
            rows.append({
                "corner": corner.name,
                "l_um": length,
                "vgs_v": round(float(vgs[point]), 4),
                "id_per_um_a": current[point] / WIDTH_UM,
                "gm_id_per_v": value["gm"][point] / current[point],
                "gm_per_um_s": value["gm"][point] / WIDTH_UM,
                "gds_per_um_s": value["gds"][point] / WIDTH_UM,
                "cgg_per_um_f": gate[point] / WIDTH_UM,
                "ft_hz": value["gm"][point] / (2 * math.pi * gate[point]),
            })
    return rows


def threshold_rows(corner, folder):
    rows = []
    for name, vds in (("threshold_linear.txt", VDS_LINEAR), ("threshold_saturation.txt", VDS)):
        vgs, columns = read_wrdata(folder / name, scale="v-sweep")
        for criterion, threshold_current in THRESHOLD_CURRENTS.items():
            for kind in DEVICES:
                for index, length in enumerate(LENGTHS_UM):
                    target = threshold_current(length)
                    current = np.abs(columns[probe(kind, index, "ids")])
                    where = f"{kind} at L = {length} um and {corner.name}"
                    rows.append({
                        "corner": corner.name,
                        "device": DEVICES[kind],
                        "l_um": length,
                        "vds_v": vds,
                        "criterion": criterion,
                        "id_a": target,
                        "vth_v": round(crossing_voltage(vgs, current, target, where), 4),
                    })
    return rows


def crossing_voltage(vgs, current, target, what):
    above = np.flatnonzero(current >= target)
    if len(above) == 0 or above[0] == 0:
        raise SimulationError(f"{what}: {target:.3g} A not crossed inside the sweep")
    upper = above[0]
    lower = upper - 1
    fraction = (math.log(target) - math.log(current[lower])) / (math.log(current[upper]) - math.log(current[lower]))
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def fo4_row(corner, folder):
    time, columns = read_wrdata(folder / "fo4.txt")
    middle = corner.vdd / 2
    driver, output = columns["v(stage2)"], columns["v(stage3)"]

    # second input period, clear of the start
    start = 1e-9
    driver_rise = crossings(time, driver, middle, rising=True)
    driver_fall = crossings(time, driver, middle, rising=False)
    output_rise = crossings(time, output, middle, rising=True)
    output_fall = crossings(time, output, middle, rising=False)
    try:
        rise_in = driver_rise[driver_rise > start][0]
        fall_out = output_fall[output_fall > rise_in][0]
        fall_in = driver_fall[driver_fall > start][0]
        rise_out = output_rise[output_rise > fall_in][0]
    except IndexError:
        raise SimulationError(f"FO4 at {corner.name}: an edge is missing (see {folder / 'fo4.txt'})") from None

    high_to_low = fall_out - rise_in
    low_to_high = rise_out - fall_in
    return {"corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp,
            "tphl_s": high_to_low, "tplh_s": low_to_high, "tpd_s": (high_to_low + low_to_high) / 2}


def write_table(path, note, columns, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by tools/gmid.py, do not edit. {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_cell(row[name]) for name in columns])
    print(f"wrote {path} ({len(rows)} rows)")


def _cell(value):
    return f"{value:.6g}" if isinstance(value, float) else value


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID, threshold and FO4 tables of the SG13G2 LV devices from ngspice")
    parser.add_argument("--out", type=Path, default=ROOT / "tables", help="folder for the CSV tables")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "gmid", help="folder for the ngspice runs")
    options = parser.parse_args(arguments)
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")

    gmid = {kind: [] for kind in DEVICES}
    thresholds, delays = [], []
    try:
        for corner in CORNERS:
            folder = options.build / corner.name
            run(sweep_deck(corner), folder / "sweep",
                ["sweep.txt", "threshold_saturation.txt", "threshold_linear.txt"])
            for kind in DEVICES:
                gmid[kind] += gmid_rows(corner, folder / "sweep", kind)
            thresholds += threshold_rows(corner, folder / "sweep")

            run(fo4_deck(corner), folder / "fo4", ["fo4.txt"])
            delays.append(fo4_row(corner, folder / "fo4"))
    except (SimulationError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for kind, device in DEVICES.items():
        sign = "|Vgs|, |Vds| and |Id|" if kind == "pmos" else "Vgs, Vds and Id"
        write_table(options.out / f"gmid_{kind}.csv",
                    f"{device}, W = {WIDTH_UM:g} um, Vds = {VDS} V ({sign}), Cgg with overlap, fT = gm/(2 pi Cgg).",
                    GMID_COLUMNS, gmid[kind])
    write_table(options.out / "vth.csv",
                "Vgs at Id = 0.1 uA x W/L (w_over_l) or 0.1 uA/um x W (per_width), W = 10 um, "
                "magnitudes for the PMOS.", VTH_COLUMNS, thresholds)
    write_table(options.out / "fo4.csv",
                "Inverter of NMOS 1 um and PMOS 2 um at L = 0.13 um driving four copies of itself, "
                "delays at vdd/2 from a transient.", FO4_COLUMNS, delays)
    return 0


if __name__ == "__main__":
    sys.exit(main())
