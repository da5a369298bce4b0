#!/usr/bin/env python3
"""Run nqs_shift.sp over sizes, model modes and carrier frequencies, and tabulate the shifts."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "nqs_shift.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# W, L, fingers (5 um per finger)
SIZES = {
    "20x0.5": ("20u", "0.5u", 4),
    "40x1": ("40u", "1u", 8),
    "20x2": ("20u", "2u", 4),
}

# rf_mode, patch applied to a local copy of the kit's model cards
MODES = {
    "qs": (0, None),
    "rf": (1, None),
    "rf_nodelay": (1, "no_delay"),
    "nqs_only": (1, "delay_only"),
    "rf_card_static": (1, "static"),
}

REFERENCE = 10e6
FREQUENCIES = [10e6, 100e6, 3.1e9, 4.2e9, 5.3e9]


def frequency_label(freq):
    if freq >= 1e9:
        return f"{freq / 1e9:g}G"
    return f"{freq / 1e6:g}M"


def time_grid(freq):
    window = math.ceil(round(max(10e-9 * freq, 2), 6))
    return 2 * window, window


def patch_cards(text, patch):
    swnqs = r"swnqs\s*=\s*'rfmode \* 5\.0'"
    if patch == "no_delay":
        return re.subn(swnqs, "swnqs = 0", text)

    # Inside the nmos RF card only, every rfmode term is set to zero. With swnqs kept at
    # 5 this is the quasi-static card plus the channel charge solution, and with swnqs at
    # 0 it must reproduce the quasi-static card.
    begin = text.index(".model sg13g2_lv_nmos_psp_rf")
    end = text.index(".model", begin + 1)
    swnqs_value = "5.0" if patch == "delay_only" else "0"
    card, count = re.subn(swnqs, f"swnqs = {swnqs_value}", text[begin:end])
    card = card.replace("rfmode", "0")
    return text[:begin] + card + text[end:], count


def kit_copy(folder, patch):
    # The kit sets swnqs and the RF parasitics from rfmode inside the model cards, so
    # they can only be separated in a patched copy. ngspice finds the copy because it
    # looks beside the deck before it searches the sourcepath of .spiceinit.
    models = KIT_NGSPICE / "models"
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib"):
        shutil.copy(models / name, folder / name)
    text, count = patch_cards((models / "sg13g2_moslv_parm.lib").read_text(), patch)
    if count == 0:
        raise RuntimeError("swnqs line not found in the kit's sg13g2_moslv_parm.lib")
    (folder / "sg13g2_moslv_parm.lib").write_text(text)


def make_deck(size, mode, freq, id_target, points):
    width, length, fingers = SIZES[size]
    rf_mode = MODES[mode][0]
    settle_periods, window_periods = time_grid(freq)
    text = DECK.read_text()
    replacements = {
        r"^\.param width=.*$": f".param width={width} length={length} fingers={fingers} rf_mode={rf_mode}",
        r"^\.param id_target=.*$": f".param id_target={id_target} vds=0.6 amp=15m freq={freq:g}",
        r"^\.param points=.*$": (
            f".param points={points} settle={settle_periods / freq:.6g} "
            f"window={window_periods / freq:.6g}"
        ),
    }
    for pattern, line in replacements.items():
        text, count = re.subn(pattern, line, text, flags=re.M)
        assert count == 1, pattern
    return text


def run_one(job):
    size, mode, freq, id_target, points, build = job
    name = f"{size}_{mode}_{frequency_label(freq)}"
    folder = build / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "nqs_shift.sp").write_text(make_deck(size, mode, freq, id_target, points))
    shutil.copy(KIT_NGSPICE / ".spiceinit", folder / ".spiceinit")
    if MODES[mode][1]:
        kit_copy(folder, MODES[mode][1])

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.run(
            ["ngspice", "-b", "nqs_shift.sp"], cwd=folder, env=environment,
            stdout=log, stderr=subprocess.STDOUT,
        )
    log_text = (folder / "ngspice.log").read_text()
    if process.returncode != 0 or not (folder / "wave.txt").exists():
        raise RuntimeError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    return name, size, mode, freq, points, folder, log_text


def log_value(text, key):
    match = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)", text, flags=re.M)
    if match is None:
        raise RuntimeError(f"{key} missing from the ngspice log")
    return float(match.group(1))


def analyse(result):
    name, size, mode, freq, points, folder, log_text = result
    data = numpy.loadtxt(folder / "wave.txt", skiprows=1)
    time, gate, source, current = data[:, 0], data[:, 1], data[:, 2], -data[:, 3]
    settle_periods, window_periods = time_grid(freq)
    start = settle_periods * points
    stop = start + window_periods * points
    previous = start - window_periods * points
    phase = numpy.exp(-2j * math.pi * freq * time)

    def amplitude(wave):
        return 2 * abs(numpy.mean(wave[start:stop] * phase[start:stop]))

    # mean over whole periods, minus the no-RF current
    id0 = log_value(log_text, "id0")
    shift = numpy.mean(current[start:stop]) - id0
    earlier = numpy.mean(current[previous:start]) - id0
    return {
        "run": name,
        "size": size,
        "mode": mode,
        "freq_hz": freq,
        "vgs_v": log_value(log_text, "vgs"),
        "gm_id": log_value(log_text, "gm_id"),
        "id0_a": id0,
        "cgg_10meg_f": log_value(log_text, "cgg_10meg"),
        "rin_ohm": log_value(log_text, "rin"),
        "cin_f": log_value(log_text, "cin"),
        "shift_a": shift,
        "drift": (shift - earlier) / shift,
        "gate_amp_v": amplitude(gate),
        "source_amp_v": amplitude(source),
        "steps": len(time),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--id", default="20u", help="drain current of every size")
    parser.add_argument("--points", type=int, default=100, help="time steps per carrier period")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--modes", default=",".join(MODES))
    parser.add_argument("--sizes", default=",".join(SIZES))
    args = parser.parse_args()

    jobs = [
        (size, mode, freq, args.id, args.points, args.build)
        for size in args.sizes.split(",")
        for mode in args.modes.split(",")
        for freq in FREQUENCIES
    ]
    # runs, at most four ngspice processes
    with ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
        rows = [analyse(result) for result in pool.map(run_one, jobs)]

    # ratios to the 10 MHz run and to qs
    reference = {
        (row["size"], row["mode"]): row for row in rows if row["freq_hz"] == REFERENCE
    }
    for row in rows:
        low = reference[(row["size"], row["mode"])]
        row["source_ratio"] = row["shift_a"] / low["shift_a"]
        row["gate_ratio"] = row["source_ratio"] * (low["gate_amp_v"] / row["gate_amp_v"]) ** 2
    by_key = {(row["size"], row["mode"], row["freq_hz"]): row for row in rows}
    for row in rows:
        qs = by_key.get((row["size"], "qs", row["freq_hz"]))
        row["over_qs"] = row["shift_a"] / qs["shift_a"] if qs else float("nan")

    # results
    with open(args.build / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print(f"{'run':24s} {'vgs':>7s} {'gm/id':>6s} {'cgg10M':>7s} {'rin':>7s} {'cin':>7s} "
          f"{'shift':>8s} {'drift':>8s} {'vg amp':>7s} {'src':>6s} {'gate':>6s} {'/qs':>6s}")
    for row in rows:
        print(
            f"{row['run']:24s} {row['vgs_v']:7.4f} {row['gm_id']:6.2f} "
            f"{row['cgg_10meg_f'] * 1e15:7.1f} {row['rin_ohm']:7.1f} {row['cin_f'] * 1e15:7.1f} "
            f"{row['shift_a'] * 1e9:8.2f} {row['drift']:8.1e} {row['gate_amp_v'] * 1e3:7.3f} "
            f"{row['source_ratio']:6.3f} {row['gate_ratio']:6.3f} {row['over_qs']:6.3f}"
        )


if __name__ == "__main__":
    main()
