#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from the kit's models, for hand sizing."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

LENGTHS = ["0.13u", "0.2u", "0.3u", "0.5u", "1u"]
WIDTH = 1e-6
VDS = 0.6


def deck(device, length, corner, temp):
    sign = -1 if device == "pmos" else 1
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    return f"""gm/ID sweep {device} l={length}
.lib {lib} mos_{corner}
.temp {temp}
.option num_threads=1
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w=1u l={length} as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
save all @n.xm.nsg13_lv_{device}[gm] @n.xm.nsg13_lv_{device}[gds] @n.xm.nsg13_lv_{device}[cgg] @n.xm.nsg13_lv_{device}[vth]
dc vg 0 {sign * 1.2} {sign * 0.01}
let id = abs(i(vd))
let gm = @n.xm.nsg13_lv_{device}[gm]
let gds = @n.xm.nsg13_lv_{device}[gds]
let cgg = abs(@n.xm.nsg13_lv_{device}[cgg])
let vgs = abs(v(g))
wrdata sweep.txt vgs id gm gds cgg
.endc
.end
"""


def sweep(device, length, corner, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(device, length, corner, temp))
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True, text=True)
    if done.returncode or not (folder / "sweep.txt").exists():
        sys.exit(f"gmid: ngspice failed for {device} l={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = []
    for line in (folder / "sweep.txt").read_text().split("\n")[1:]:
        words = line.split()
        if len(words) < 10:
            continue
        vgs, current, gm, gds, cgg = (float(words[i]) for i in (1, 3, 5, 7, 9))
        if current <= 0:
            continue
        rows.append((vgs, current / WIDTH, gm / current, gm / max(gds, 1e-30), gm / (2 * 3.14159265 * max(cgg, 1e-30))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    for device in ("nmos", "pmos"):
        lines = ["device,l,vgs,id_per_w_a_per_um,gm_id,intrinsic_gain,ft_hz"]
        for length in LENGTHS:
            for vgs, density, gmid, gain, ft in sweep(device, length, args.corner, args.temp, out / "runs" / f"{device}_{length}"):
                lines.append(f"{device},{length},{vgs:.3f},{density * 1e-6:.4e},{gmid:.3f},{gain:.2f},{ft:.4e}")
        (out / f"sg13_lv_{device}_{args.corner}.csv").write_text("\n".join(lines) + "\n")
        print(f"wrote {out / f'sg13_lv_{device}_{args.corner}.csv'}")


if __name__ == "__main__":
    main()
