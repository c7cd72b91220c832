import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from zebcolumn import model
from zebcolumn.model import SIGNAL_RANGE, read_block_lines
from zebcolumn.waveform import MeasurementError, read_table

STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__or2_1")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SimulationError(RuntimeError):
    pass


def standard_cells(pdk_root: Path, names=STANDARD_CELLS) -> str:
    library = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"{name} not found in {library}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def write_deck(run_dir: Path, body: Path, substitutions: dict) -> Path:
    text = body.read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise SimulationError(f"{body}: placeholder left unfilled")
    title, rest = text.split("\n", 1)
    deck = run_dir / body.name
    deck.write_text(
        f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {run_dir / 'standard_cells.spice'}\n{rest}"
    )
    return deck


def simulate(run_dir: Path, root: Path, name: str, substitutions: dict):
    deck = write_deck(run_dir, root / f"benches/model/{name}.sp", substitutions)
    results = run_deck(run_dir, deck)
    (run_dir / f"{name}.txt").write_text("\n".join(results) + "\n")


def deck_errors(lines):
    # a failed measure keeps its old value, which a later pass of a loop would echo as its own
    return [line for line in lines
            if re.match(r"\s*(error|.*\berror:)", line, re.I) or line.rstrip().endswith("failed!")]


def run_deck(run_dir: Path, deck: Path) -> list[str]:
    log = deck.with_suffix(".log")
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text().splitlines()
    errors = deck_errors(lines)
    if status != 0 or errors:
        raise SimulationError(f"{deck.name} failed (exit {status}): {errors[:3]}")
    return [line.split(None, 1)[1] for line in lines if line.startswith("block ")]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="block runs and the mid-scale line of one corner, then the model")
    parser.add_argument("--levels", type=int, default=5, help="column levels of the hold runs")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        pdk_root = Path(os.environ["PDK_ROOT"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1
    (run_dir / ".spiceinit").write_text(SPICEINIT.format(root=root))

    try:
        (run_dir / "standard_cells.spice").write_text(standard_cells(pdk_root))
        for name in ("column_blocks", "midscale_line"):
            simulate(run_dir, root, name, {"ROOT": str(root)})

        # hold runs over the column levels of the signal range, from the pixel's transfer and the line's dark level
        pixel = read_table(run_dir / "pixel_transfer.dat", scale="v-sweep")
        dark = read_block_lines(run_dir / "midscale_line.txt")["reset_diode"][0][1]
        low = pixel.value_at("v(col)", dark - SIGNAL_RANGE - 0.05) - 0.03
        high = pixel.value_at("v(col)", dark) + 0.01
        levels = " ".join(f"{level:.4f}" for level in np.linspace(low, high, args.levels))
        simulate(run_dir, root, "core_blocks", {"LEVELS": levels})
    except (SimulationError, MeasurementError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    return model.main([str(run_dir), "--temperature", str(temperature)])


if __name__ == "__main__":
    sys.exit(main())
