#!/usr/bin/env python3
"""gm, gm/Id and VDS - VDsat of each stage from ngspice's `show m` table (benches/power.sp)."""

import math
import os
import sys

import wrdata

# Device-name prefixes of each group; extracted fingers are summed, a schematic m= device is one.
# The extraction renames the bias devices, so the replica is the bias block's conducting fingers
# (its dummies carry no current). Stage 1 is M1 or, in the low band, M1b (branch_lb): whichever
# conducts.
GROUPS = {"1": ("m.xd.xs1.", "m.xd.xlb."), "2": ("m.xd.xs2.",), "r": ("m.xd.xbias.",)}
IDLE_A = 1e-6
FIELDS = ("gm", "id", "vds", "vdsat")


class OpError(wrdata.MeasureError):
    """The table is missing, garbled or lacks a stage."""


def read_show(path):
    """[{device, gm, id, vds, vdsat}] from the blocks of `show m : gm id vds vdsat`."""
    if not os.path.isfile(path):
        raise OpError(f"{path}: no such file")
    devices, block = [], None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                block = [{"device": name} for name in words[1:]]
                devices.extend(block)
            elif words[0] in FIELDS:
                if block is None or len(words) != len(block) + 1:
                    raise OpError(f"{path}:{number}: {words[0]} has {len(words) - 1} values for "
                                  f"{0 if block is None else len(block)} devices")
                for entry, text in zip(block, words[1:]):
                    try:
                        entry[words[0]] = float(text)
                    except ValueError:
                        raise OpError(f"{path}:{number}: not a number: {text!r}") from None
    for entry in devices:
        missing = [f for f in FIELDS if f not in entry]
        if missing:
            raise OpError(f"{path}: {entry['device']} lacks {missing}")
        if not all(math.isfinite(entry[f]) for f in FIELDS):
            raise OpError(f"{path}: {entry['device']} has a non-finite value")
    return devices


def stage_figures(devices):
    """Per group: gm (mS), Id (mA), gm/Id (1/V), VDS and the least VDS - VDsat (V)."""
    out = []
    for tag, prefixes in GROUPS.items():
        prefix = "* or ".join(prefixes)
        group = [d for d in devices if d["device"].startswith(prefixes) and abs(d["id"]) > IDLE_A]
        if not group:
            raise OpError(f"no conducting device named {prefix}*")
        gm = sum(d["gm"] for d in group)
        current = sum(abs(d["id"]) for d in group)
        if not (gm > 0 and current > 0):
            raise OpError(f"{prefix}*: gm {gm:g}, Id {current:g}")
        out += [(f"gm{tag}_ms", gm * 1e3), (f"id{tag}_ma", current * 1e3), (f"gm_id{tag}", gm / current),
                (f"vds{tag}_v", max(abs(d["vds"]) for d in group)),
                (f"headroom{tag}_v", min(abs(d["vds"]) - d["vdsat"] for d in group))]
    return out


def main(argv):
    return wrdata.run_post("opbias", lambda folder: stage_figures(read_show(os.path.join(folder, "opbias.txt"))),
                           argv, fmt=".5g")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
