# ----------------------------------------------------------------------------
# diagram.py   block diagram of the integrator for its datasheet
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

OUTPUT = pathlib.Path("doc") / "figures" / "integrator_block.png"

# Half p; half n mirrors it with vgp, outn and the references swapped
BLOCKS = (
    # label, x, y, width, height
    ("Cs\n15 Cu", 3.0, 6.0, 1.0, 0.8),
    ("C4R\n8 Cu", 3.0, 3.9, 1.0, 0.8),
    ("DAC1\n7 x Cu", 3.0, 1.8, 1.0, 0.8),
    ("CF\n30 Cu", 7.0, 8.0, 1.0, 0.8),
    ("registers\nd1..d7, cup, cdn\n(rising p2)", 0.2, 0.2, 2.0, 1.1),
    ("S1 to S4\n(p2 and carry)", 5.0, 3.9, 1.4, 0.8),
)
WIRES = (
    # polylines, in the order drawn
    ((0.6, 6.4), (1.4, 6.4)),
    ((1.9, 6.4), (3.0, 6.4)),
    ((4.0, 6.4), (4.7, 6.4)),
    ((5.2, 6.4), (6.8, 6.4)),
    ((6.8, 8.4), (6.8, 2.2)),
    ((4.0, 4.3), (5.0, 4.3)),
    ((6.4, 4.3), (6.8, 4.3)),
    ((4.0, 2.2), (6.8, 2.2)),
    ((6.8, 8.4), (7.0, 8.4)),
    ((8.0, 8.4), (10.2, 8.4), (10.2, 5.2)),
    ((6.8, 5.2), (8.2, 5.2)),
    ((9.4, 5.2), (10.6, 5.2)),
    ((1.2, 1.3), (1.2, 2.2), (3.0, 2.2)),
    ((1.2, 2.2), (1.2, 4.3), (3.0, 4.3)),
)
LABELS = (
    ("inp", 0.1, 6.55),
    ("p1", 1.45, 6.75),
    ("p1e: vcmi, p2: vgn", 4.2, 6.85),
    ("vgn (OTA inn)", 6.9, 5.5),
    ("outp", 10.3, 5.45),
    ("vrefp / vrefn", 1.3, 2.45),
    ("rst: vgn to vcmi,\noutp to vcmo", 8.2, 6.9),
    ("p2: Cs bottom to vcmo", 0.1, 5.6),
)


def draw(path=OUTPUT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import patches, pyplot

    figure, axes = pyplot.subplots(figsize=(9.0, 6.2))
    for label, x, y, width, height in BLOCKS:
        axes.add_patch(patches.Rectangle((x, y), width, height, fill=False, linewidth=1.2))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8)
    for line in WIRES:
        xs, ys = zip(*line)
        axes.plot(xs, ys, color="black", linewidth=1.0)
    for x in (1.4, 4.7):
        axes.plot([x, x + 0.5], [6.4, 6.7], color="black", linewidth=1.0)

    # OTA
    axes.add_patch(patches.Polygon([(8.2, 4.2), (8.2, 6.2), (9.4, 5.2)], closed=True, fill=False, linewidth=1.2))
    axes.text(8.45, 5.2, "OTA\n+CMFB", fontsize=7, va="center")
    for text, x, y in LABELS:
        axes.text(x, y, text, fontsize=7)
    axes.set_xlim(0, 11.2)
    axes.set_ylim(0, 9.2)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title("One half of the integrator (half p: output outp, virtual ground vgn)", fontsize=9)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, bbox_inches="tight", metadata={"Software": None})
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the integrator's block diagram.")
    parser.add_argument("--out", default=str(OUTPUT))
    options = parser.parse_args(argv)
    print(draw(options.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
