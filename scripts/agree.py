#!/usr/bin/env python3
"""Model against transistors: sinc2 ones density at -0.5, 0 and +0.5 of full scale."""
import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402
from bitstream import BenchError  # noqa: E402
from model import read_bits  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = {"m05": -0.5, "zero": 0.0, "p05": 0.5}

# same record as the dc and zero benches: 255 clocks from clock 78 (2.03125 us)
FIRST_CLOCK = 78
SINC2 = 128
CLOCKS = 2 * SINC2 - 1

# the transistor record is read from the clock edge at t = 0, while the model's first line is
# the decision of the edge one period later
MODEL_FIRST_EDGE = 1


def deck_text(level, header, netlist):
    """A transistor deck for one DC level, with the corner's models and cells."""
    lines = [
        f"DOBEX agree at {level:+.2f} FS",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'dobex.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'modulator.inc')}",
        f".param level = {level}",
        f".include {os.path.join(ROOT, 'benches', 'agree.sp')}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice loads the kit's device models from a .spiceinit beside the deck."""
    source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(source, os.path.join(folder, ".spiceinit"))


def transistor_bits(folder, vdd):
    time, waves = bitstream.read_wrdata(os.path.join(folder, "bs.dat"))
    return bitstream.bits_at(time, waves[0], vdd, 0.0, FIRST_CLOCK + CLOCKS)


def run_transistors(name, level, header, netlist, work):
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "agree.sp"), "w") as deck:
        deck.write(deck_text(level, header, netlist))
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "agree.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed at {level:+.2f} FS (see {folder}/ngspice.log)")
    return folder


def run_model(level, params, work, name, seed):
    path = os.path.join(work, f"model_{name}.txt")
    command = [sys.executable, os.path.join(ROOT, "scripts", "model.py"),
               "--build", os.path.join(work, "model"), "run",
               "--params", params, "--dc", str(level), "--clocks", str(FIRST_CLOCK + CLOCKS - MODEL_FIRST_EDGE),
               "--seed", str(seed), "--no-noise", "--out", path]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"model failed at {level:+.2f} FS:\n{result.stdout}")
    return np.concatenate([np.zeros(MODEL_FIRST_EDGE, dtype=int), read_bits(path)])


def counted_density(bits):
    if len(bits) < FIRST_CLOCK + CLOCKS:
        raise BenchError(f"record of {len(bits)} clocks, {FIRST_CLOCK + CLOCKS} needed")
    return bitstream.sinc2_density(bits[FIRST_CLOCK:FIRST_CLOCK + CLOCKS], SINC2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/agree"))
    parser.add_argument("--params", help="model parameters already characterised at this corner")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not header or not netlist or not np.isfinite(vdd):
            raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
        work = os.path.abspath(args.work)
        os.makedirs(work, exist_ok=True)

        params = args.params
        if params is None:
            params = os.path.join(work, "model.params")
            command = [sys.executable, os.path.join(ROOT, "scripts", "characterise.py"),
                       "--folder", os.path.join(work, "characterise"), "--out", params]
            if subprocess.run(command).returncode != 0:
                raise BenchError("characterisation failed")

        for name, level in LEVELS.items():
            folder = run_transistors(name, level, header, netlist, work)
            transistors = counted_density(transistor_bits(folder, vdd))
            model = counted_density(run_model(level, params, work, name, args.seed))
            print(f"transistors_{name} = {transistors:.5f}")
            print(f"model_{name} = {model:.5f}")
            print(f"{name} = {abs(model - transistors):.5f}")
    except BenchError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
