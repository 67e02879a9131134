#!/usr/bin/env python3
"""Build the sizing tables from ngspice sweeps of the kit's devices.

gmid_CORNER.csv   gm/ID, ID/W, fT and gds of nfet_01v8 and pfet_01v8 against VGS, several lengths
inv_CORNER.csv    delay and 20-80 % slew of an inverter against its size and fanout

usage: devtables.py [--corners tt,ss,ff] [--out build/tables]
"""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS = [0.15, 0.18, 0.25, 0.5, 1.0]
INV_SIZES = [0.42, 0.84, 1.68, 3.36]
FANOUTS = [1, 2, 4, 8]
PN_RATIO = 2.0


def diffusion(width):
    # junction areas for a single-finger device with 0.29 um contacted diffusion
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def gmid_deck(corner):
    lines = ["* gm/id sweep", kit.header(corner), ".param vgs=0.9 vds=0.9"]
    lines += ["vdn dn 0 {vds}", "vgn gn 0 {vgs}", "vdp dp 0 {vdd-vds}", "vgp gp 0 {vdd-vgs}", "vsup sup 0 {vdd}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xn{index} dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l={length} {diffusion(1)}")
        lines.append(f"xp{index} dp gp sup sup sky130_fd_pr__pfet_01v8 w=1 l={length} {diffusion(1)}")
    probes = []
    for index in range(len(LENGTHS)):
        for kind, name in (("n", "nfet"), ("p", "pfet")):
            for quantity in ("id", "gm", "gds", "cgg"):
                probes.append(f"@m.x{kind}{index}.msky130_fd_pr__{name}_01v8[{quantity}]")
    lines += [".control", "save " + " ".join(probes), "dc vgn 0 1.8 0.025", "alter vgp dc=0"]
    lines += ["let vgp_sweep = 0", "wrdata gmid.txt " + " ".join(probes), ".endc", ".end"]
    # pfet gate follows vdd - vgs through the parameter, so a single sweep of vgn covers both
    text = "\n".join(lines)
    return text.replace("vgp gp 0 {vdd-vgs}", "egp gp 0 vol='{vdd} - v(gn)'").replace("alter vgp dc=0\n", "").replace(
        "let vgp_sweep = 0\n", "")


def gmid_table(corner, folder):
    folder = Path(folder)
    kit.run(gmid_deck(corner), folder)
    rows = []
    data = [list(map(float, line.split())) for line in (folder / "gmid.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("I", "#"))]
    for sample in data:
        vgs = sample[0]
        values = sample[1::2]
        for index, length in enumerate(LENGTHS):
            for offset, device in ((0, "nfet"), (4, "pfet")):
                ident, gm, gds, cgg = values[index * 8 + offset:index * 8 + offset + 4]
                ident = abs(ident)
                if ident < 1e-12:
                    continue
                rows.append({"device": device, "l_um": length, "vgs": round(vgs, 4), "id_per_w_ua": ident * 1e6,
                             "gm_over_id": gm / ident, "ft_ghz": gm / (2 * math.pi * max(cgg, 1e-18)) / 1e9,
                             "gm_over_gds": gm / max(gds, 1e-15)})
    return rows


def inverter_deck(corner):
    lines = ["* inverter delay table", kit.header(corner), ".options method=trap"]
    lines += ["vsup vdd 0 {vdd}", "vin in 0 pulse(0 {vdd} 0.2n 60p 60p 1.9n 4n)"]
    lines += [".subckt inv a y vdd vss wn=0.42",
              f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={{{PN_RATIO}*wn}} l=0.15 ad={{{PN_RATIO}*wn*0.29}} "
              f"as={{{PN_RATIO}*wn*0.29}} pd={{2*({PN_RATIO}*wn+0.29)}} ps={{2*({PN_RATIO}*wn+0.29)}}",
              "xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} "
              "pd={2*(wn+0.29)} ps={2*(wn+0.29)}", ".ends"]
    measures = []
    for size in INV_SIZES:
        for fanout in FANOUTS:
            tag = f"s{int(size * 100)}f{fanout}"
            # shaped input: two stages of the same size ahead of the one measured
            lines.append(f"xa{tag} in a{tag} vdd 0 inv wn={size}")
            lines.append(f"xb{tag} a{tag} b{tag} vdd 0 inv wn={size}")
            lines.append(f"xd{tag} b{tag} y{tag} vdd 0 inv wn={size}")
            lines.append(f"xl{tag} y{tag} z{tag} vdd 0 inv wn={size * fanout}")
            lines.append(f"xz{tag} z{tag} zz{tag} vdd 0 inv wn={size * fanout}")
            half = "'vdd/2'"
            measures += [
                f".meas tran tf_{tag} trig v(b{tag}) val={half} rise=2 targ v(y{tag}) val={half} fall=2",
                f".meas tran tr_{tag} trig v(b{tag}) val={half} fall=2 targ v(y{tag}) val={half} rise=2",
                f".meas tran sf_{tag} trig v(y{tag}) val='0.8*vdd' fall=2 targ v(y{tag}) val='0.2*vdd' fall=2",
                f".meas tran sr_{tag} trig v(y{tag}) val='0.2*vdd' rise=2 targ v(y{tag}) val='0.8*vdd' rise=2",
            ]
    lines += measures + [".tran 1p 10n", ".end"]
    return "\n".join(lines)


def inverter_table(corner, folder):
    log = kit.run(inverter_deck(corner), folder)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0][:3] in ("tf_", "tr_", "sf_", "sr_"):
            found[words[0]] = float(words[2])
    rows = []
    for size in INV_SIZES:
        for fanout in FANOUTS:
            tag = f"s{int(size * 100)}f{fanout}"
            try:
                values = [found[f"{kind}_{tag}"] for kind in ("tf", "tr", "sf", "sr")]
            except KeyError as missing:
                raise RuntimeError(f"inverter table at {corner}: measure {missing} missing") from None
            rows.append({"wn_um": size, "wp_um": size * PN_RATIO, "fanout": fanout,
                         "tpd_fall_ps": values[0] * 1e12, "tpd_rise_ps": values[1] * 1e12,
                         "slew_fall_ps": values[2] * 1e12, "slew_rise_ps": values[3] * 1e12})
    return rows


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    for corner in args.corners.split(","):
        write(out / f"gmid_{corner}.csv", gmid_table(corner, out / f"run_gmid_{corner}"))
        write(out / f"inv_{corner}.csv", inverter_table(corner, out / f"run_inv_{corner}"))
        print(f"tables for {corner} in {out}")


if __name__ == "__main__":
    main()
