#!/usr/bin/env python3
"""Phase margin of both loops against the cell's double-layer capacitance, as doc/datasheet_margins.png."""

import common
import waves

FARADS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def place(where):
    """('tt', {'cdl': '100p', 'iwe': '1u'}) from a where field such as 'tt cdl=100p iwe=1u'."""
    words = where.replace(",", " ").split()
    if not words or any("=" not in word for word in words[1:]):
        raise ValueError(f"unreadable place '{where}'")
    return words[0], dict(word.split("=", 1) for word in words[1:])


def farads(text):
    if not text or text[-1] not in FARADS:
        raise ValueError(f"unreadable capacitance '{text}'")
    return float(text[:-1]) * FARADS[text[-1]]


def curves(records):
    """{(corner, iwe): [(cdl in F, margin)]}, sorted by cdl."""
    found = {}
    for where, margin in records:
        corner, point = place(where)
        if "cdl" not in point or "iwe" not in point:
            raise ValueError(f"place '{where}' has no cdl and iwe")
        found.setdefault((corner, point["iwe"]), []).append((farads(point["cdl"]), margin))
    return {key: sorted(points) for key, points in found.items()}


def main():
    args = common.arguments(__doc__, "datasheet_margins.png")
    fig, axes = common.figure(rows=2, height=5.0)
    styles = {"10n": ":", "100n": "--", "1u": "-"}
    for axis, row, title in zip(axes, ("phase_margin_control", "phase_margin_regulation"),
                                ("control loop", "regulation loop")):
        for (corner, iwe), points in sorted(curves(waves.values(args.spec / "values.csv", row)).items()):
            if corner not in args.corners:
                continue
            axis.semilogx([1e12 * cdl for cdl, _ in points], [margin for _, margin in points],
                          styles.get(iwe, "-."), color=common.COLOURS[corner], marker=".",
                          label=f"{corner}, {iwe}A")
        axis.axhline(45, color="black", linewidth=0.8)
        axis.set_ylabel(f"{title} (deg)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=6, ncol=3)
    axes[1].set_xlabel("double-layer capacitance Cdl (pF)")
    axes[0].set_title("Phase margin over the Randles cell's range (loop bench, extracted core)", fontsize=9)
    common.save(fig, args.out, "margins.py")


if __name__ == "__main__":
    main()
