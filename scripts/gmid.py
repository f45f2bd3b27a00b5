#!/usr/bin/env python3
"""gm/ID tables of the three cell devices at every corner of the project."""

import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tsuru_buffer.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
OUTPUT = ROOT / "tables" / "gmid"
RUNS = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
LENGTHS = (0.15, 0.35, 0.5)
WIDTH = 1.0
STEPS = 90


def corners():
    """The locked corners as dictionaries (name, process, vdd, temp, res, cap, params)."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def model_header(corner):
    """Model and parameter lines for one corner, as the sign-off runs include them."""
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {KIT}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines)


def run_ngspice(deck, folder):
    """Run one deck in batch mode in its own folder; a failed run raises with its log tail."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", "")
    if failed:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise RuntimeError(f"ngspice failed in {folder}:\n{tail}")
    return folder


def instance(device, length):
    return f"{device}_l{int(round(length * 100))}"


def deck(corner):
    vdd = corner["vdd"]
    lines = [f"gm/ID sweep at {corner['name']}", model_header(corner), ""]

    # BIAS
    # The pfet gate follows -vg, so one sweep covers both polarities.
    lines += [
        "Vg g 0 0",
        "Egp gp 0 g 0 -1",
        f"Vdn dn 0 {vdd / 2}",
        f"Vdp dp 0 {-vdd / 2}",
        "",
    ]

    # DEVICES
    saves = []
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    for device, kind in DEVICES.items():
        for length in LENGTHS:
            name = instance(device, length)
            drain, gate = ("dn", "g") if kind == "n" else ("dp", "gp")
            lines.append(f"X{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
            probe = f"@m.x{name}.msky130_fd_pr__{device}"
            saves += [f"{probe}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg", "vdsat")]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"dc Vg 0 {vdd} {vdd / STEPS}",
        "wrdata gmid.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header):
        raise RuntimeError(f"{path}: {len(header)} names but {table.shape[1]} columns")
    return {name: table[:, index] for index, name in enumerate(header)}


def write_tables(corner, data):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    vgs = data["v-sweep"]
    for device in DEVICES:
        rows = []
        for length in LENGTHS:
            probe = f"@m.x{instance(device, length)}.msky130_fd_pr__{device}"
            current = np.abs(data[f"{probe}[id]"])
            gm = np.abs(data[f"{probe}[gm]"])
            gds = np.abs(data[f"{probe}[gds]"])
            cgg = np.abs(data[f"{probe}[cgg]"])
            vdsat = np.abs(data[f"{probe}[vdsat]"])
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_over_id = np.where(current > 0, gm / current, np.nan)
                gm_over_gds = np.where(gds > 0, gm / gds, np.nan)
                ft = np.where(cgg > 0, gm / (2 * np.pi * cgg), np.nan)
            for index in range(len(vgs)):
                rows.append(f"{length:5.2f} {vgs[index]:7.4f} {current[index] / WIDTH:11.4e} "
                            f"{gm_over_id[index]:9.3f} {gm_over_gds[index]:9.2f} "
                            f"{vdsat[index]:7.4f} {ft[index] / 1e9:9.3f}")
        path = OUTPUT / f"{device}_{corner['name']}.txt"
        text = [
            "# generated by scripts/gmid.py",
            f"# sky130_fd_pr__{device}, W = {WIDTH} um, |Vds| = {corner['vdd'] / 2:.2f} V, "
            f"process {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
            "# l_um |vgs|_V id_per_um_A gm_over_id_1/V gm_over_gds vdsat_V ft_GHz",
        ]
        path.write_text("\n".join(text + rows) + "\n")


def main(names):
    table = corners()
    unknown = [name for name in names if name not in table]
    if unknown:
        sys.exit(f"gmid.py: unknown corner {unknown}; known {sorted(table)}")
    for name in names or table:
        corner = table[name]
        try:
            folder = run_ngspice(deck(corner), RUNS / name)
            data = read_wrdata(folder / "gmid.txt")
        except (RuntimeError, OSError, ValueError) as error:
            sys.exit(f"gmid.py: {error}")
        write_tables(corner, data)
        print(f"{name}: tables/gmid/*_{name}.txt")


if __name__ == "__main__":
    main(sys.argv[1:])
