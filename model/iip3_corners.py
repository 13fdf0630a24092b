#!/usr/bin/env python3
"""doc/iip3_corners.md: the transistors' two-tone IIP3 beside the model's at the extreme corners."""

import math
import os
import re
import sys

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(path):
    """{name: value} of the 'name = number' lines of a log (finite numbers only)."""
    out = {}
    if not os.path.isfile(path):
        return out
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = NUMBER.match(line)
            if not m:
                continue
            try:
                value = float(m.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                out[m.group(1)] = value
    return out


def read(path):
    if not os.path.isfile(path):
        return ""
    with open(path, encoding="utf-8", errors="replace") as fh:
        return fh.read()


def reason(own, log):
    """What went wrong: the last line of the bench's own log that is not a figure (a failing
    post or command writes its message there last), else the first line of signoff's log that
    says it failed."""
    lines = [ln.strip() for ln in own.splitlines() if ln.strip() and not NUMBER.match(ln)]
    if lines:
        return lines[-1][:200]
    for line in log.splitlines():
        if re.search(r"error|fail|exited", line, re.I):
            return line.strip()[:200]
    return "no figure printed"


class Run:
    """One bench at one corner: its exit status, figures and, when it failed, why."""

    def __init__(self, folder, corner, bench, figure_log):
        base = os.path.join(folder, f"{corner}.{bench}")
        self.ran = os.path.isfile(base + ".log")
        self.log = read(base + ".log")
        rc = read(base + ".rc").strip()
        self.rc = int(rc) if re.fullmatch(r"-?\d+", rc) else None
        own = os.path.join(base, figure_log)
        self.figures = figures(own)
        self.why = reason(read(own), self.log)
        lines = [ln for ln in self.log.splitlines() if ln.strip()]
        self.last = lines[-1].strip() if lines else ""

    def value(self, name):
        return self.figures.get(name)


def cell(value, fmt="{:.2f}"):
    return "—" if value is None else fmt.format(value)


def document(folder, commit, corners):
    rows, lasts, notes = [], set(), []
    for corner in corners:
        two = Run(folder, corner, "twotone", "post.log")
        model = Run(folder, corner, "model", "command.log")
        if not (two.ran or model.ran):
            raise SystemExit(f"iip3_corners.py: no record of corner {corner} in {folder}")
        for run in (two, model):
            if run.ran and run.last:
                lasts.add(re.sub(r";? *runs in .*", "", run.last))
        m_iip3 = model.value("iip3_dbm")
        if two.ran:
            t_iip3, t_slope, t_from = two.value("iip3_dbm"), two.value("im3_slope"), "twotone"
            t_fail = two.why if t_iip3 is None else None
        else:
            t_iip3, t_slope, t_fail = model.value("iip3_twotone_dbm"), None, None
            t_from = "model (its two-tone)" if t_iip3 is not None else "none run"
        m_fail = model.why if (model.ran and m_iip3 is None) else None
        diff = None if (t_iip3 is None or m_iip3 is None) else m_iip3 - t_iip3
        state = []
        if t_fail:
            state.append(f"two-tone failed: {t_fail}")
        if not model.ran:
            state.append("model not run")
        elif m_fail:
            state.append(f"model failed: {m_fail}")
        for run, name in ((two, "twotone"), (model, "model")):
            if run.ran and run.rc not in (0, None) and not (t_fail or m_fail):
                state.append(f"signoff sim {name} exit {run.rc}: {run.why}")
        rows.append(
            f"| {corner} | {cell(t_iip3)} | {t_from} | {cell(t_slope, '{:.3f}')} | {cell(m_iip3)} "
            f"| {cell(model.value('iip3_im3_slope'), '{:.3f}')} | {cell(diff, '{:+.2f}')} "
            f"| {cell(model.value('s21_transistor_db'))} / {cell(model.value('s21_model_db'))} "
            f"| {'; '.join(state) if state else 'both ran'} |")
        if m_iip3 is not None and m_iip3 < -15:
            notes.append(f"At {corner} the model's IIP3 misses the -15 dBm row.")
    head = [
        "# IIP3 at the extreme corners: transistors against the model",
        "",
        f"Made by `make iip3-corners` (model/iip3_corners.py), commit {commit}.",
        "Design review R6: the row iip3 is judged on the model (bench `model`, model/blolad.va "
        "fitted at each corner); here the transistors' two-tone transient (bench `twotone`, "
        "benches/twotone.sp: 1.6 and 1.8 GHz, IM3 over 10-30 ns, slope checked at a second level "
        "6 dB lower) stands beside it at the corners of most and least gm1 RL1, ff_cold and "
        "ss_hot_rlow, and at tt, where the model bench runs that deck itself. Both measure IIP3 "
        "with tools/spectrum.py on the same stimulus.",
        "Runs: `signoff sim signoff/blolad.toml BENCH --corner CORNER --samples 0`; their last "
        "lines: " + "; ".join(f'"{t}"' for t in sorted(lasts)) + " (every drawn cell is its "
        "extracted layout, only the ladders and coils schematic).",
        "",
        "| Corner | Two-tone IIP3, transistors (dBm) | From bench | Two-tone IM3 slope | Model IIP3 "
        "(dBm) | Model IM3 slope | Model − two-tone (dB) | S21 at 1.6 GHz, transistors / model (dB) "
        "| State |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    return "\n".join(head + rows + ([""] + notes if notes else [])) + "\n"


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: iip3_corners.py FOLDER COMMIT CORNER...\n")
        return 2
    sys.stdout.write(document(argv[0], argv[1], argv[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
