"""One batch ngspice run of a study deck with the kit's .spiceinit, in a folder of its own."""

import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


def run_deck(folder, deck, name="run", fresh=True):
    """Write NAME.sp into folder and run it; returns ngspice's exit code and its log."""
    folder = Path(folder)
    if fresh and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    return done.returncode, (folder / f"{name}.log").read_text(errors="replace")
