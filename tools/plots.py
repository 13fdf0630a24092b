"""Datasheet plots from the runs of `make plots`: S21 and S11, and NF, at every corner, for each
band."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sparams  # noqa: E402
import noisefig  # noqa: E402

# band: (run folder suffix, file suffix, range shown, title)
PLOTS = {0: ("", "", (0.3e9, 4e9), "main band, rfin"),
         1: ("_lb", "_lb", (0.2e9, 1.6e9), "low band, rfin_lb")}


def corners(root):
    names = sorted(d for d in os.listdir(root) if os.path.isdir(os.path.join(root, d)))
    if not names:
        raise SystemExit(f"plots.py: no corner folders under {root}")
    return names


def draw_band(plt, out, root, names, band, stamp):
    run_suffix, file_suffix, (lo, hi), title = PLOTS[band]
    edges = sparams.BANDS[band]["hz"]

    fig, (a21, a11) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for c in names:
        f, s11, s12, s21, s22 = sparams.s_parameters(os.path.join(root, c, "sparams" + run_suffix),
                                                     band)
        keep = (f >= lo) & (f <= hi)
        a21.plot(f[keep] / 1e9, sparams.db(s21[keep]), label=c)
        a11.plot(f[keep] / 1e9, sparams.db(s11[keep]), label=c)
    for ax, lim, name in ((a21, 10, "S21 (dB)"), (a11, -6, "S11 (dB)")):
        ax.axhline(lim, color="k", lw=0.8, ls="--")
        for edge in edges:
            ax.axvline(edge / 1e9, color="0.6", lw=0.8)
        ax.set_ylabel(name)
        ax.grid(True, lw=0.3)
    a21.legend(fontsize=7, ncol=2)
    a11.set_xlabel("frequency (GHz)")
    a21.set_title(f"Blolad S21 and S11, {title}, 50-ohm ports", fontsize=10)
    fig.text(0.01, 0.005, stamp, fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(os.path.join(out, f"sparams{file_suffix}.png"), dpi=90)

    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for c in names:
        f, inoise = noisefig.read_noise(os.path.join(root, c, "noise" + run_suffix))
        ax.plot(f / 1e9, noisefig.noise_figure_db(inoise), label=c)
    ax.axhline(5, color="k", lw=0.8, ls="--")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB)")
    ax.set_title(f"Blolad noise figure, {title}, 50-ohm source at 290 K (.noise)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.text(0.01, 0.005, stamp, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(out, f"nf{file_suffix}.png"), dpi=90)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py OUTDIR RUNROOT  (RUNROOT/CORNER/{sparams,noise}[_lb] as make plots "
              "lays them out)", file=sys.stderr)
        return 2
    out, root = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(out, exist_ok=True)
    names = corners(root)
    stamp = f"signoff sim at each corner; tools/plots.py ({os.environ.get('PLOT_RUN', 'make plots')})"
    for band in PLOTS:
        draw_band(plt, out, root, names, band, stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
