#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# corners_wide.py  model bench at the crossing corners, outside CI
#-------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ("dco_core", "fine_dac", "bias", "tdc", "mmd_tspc", "mmd_cell", "mmd_ctrl", "d2s_buffer",
         "clk_switch")

LIMITS = ROOT / "signoff/semra.limits.toml"
CROSSINGS = ("ss_cold", "ff_hot")


def locked_corners(path=LIMITS):
    """The crossing corners as the locked limits give them, so the two headers cannot differ."""
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text())["corner"]}
    missing = [name for name in CROSSINGS if name not in corners]
    if missing:
        raise SystemExit(f"{path} has no corner {missing}")
    return {name: dict(process=corners[name]["process"], vdd=corners[name]["vdd"],
                       temp=corners[name]["temp"], res=corners[name]["res"], cap=corners[name]["cap"])
            for name in CROSSINGS}


def header_text(name, corner):
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    models = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
    lines = [f"* {name}, written by model/corners_wide.py",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {PDK}/continuous/parameters_fet_{process}.spice",
             f".include {PDK}/continuous/parameters_res_{res}.spice",
             f".include {PDK}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {PDK}/continuous/models_{model}.spice" for model in models]
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}.spice",
              f".include {PDK}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run(name, corner, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header_text(name, corner))
    (folder / "netlist.sp").write_text("".join((ROOT / f"cells/{cell}.spice").read_text() + "\n"
                                               for cell in CELLS))
    env = dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_HEADER=str(folder / "header.sp"),
               SIGNOFF_NETLIST=str(folder / "netlist.sp"), SIGNOFF_DIR=str(folder / "run"),
               SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]),
               SIGNOFF_PROCESS=corner["process"])
    result = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (folder / "model.out").write_text(result.stdout)
    (folder / "model.err").write_text(result.stderr)
    print(f"==== {name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C): "
          f"exit {result.returncode}")
    print(result.stdout, end="")
    if result.returncode != 0:
        print(result.stderr[-2000:], end="")
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model bench at the crossing corners.")
    parser.add_argument("--out", default=str(ROOT / "build/corners_wide"))
    parser.add_argument("corners", nargs="*", default=list(CROSSINGS))
    args = parser.parse_args(argv)
    corners = locked_corners()
    unknown = [name for name in args.corners if name not in corners]
    if unknown:
        parser.error(f"unknown corners {unknown}; known: {sorted(corners)}")
    status = 0
    # the model binary runs in the corner's folder, so the folder is made absolute
    for name in args.corners:
        status |= run(name, corners[name], Path(args.out).resolve())
    return status


if __name__ == "__main__":
    sys.exit(main())
