"""Small PNG plots of bench results."""

import numpy


def eye_plot(path, time_axis, voltage, reference, t_bit0, ui, count, title, instants=()):
    """Overlay of `count` unit intervals of voltage - reference, two UI wide, centred on the bits.

    `instants` are (label, time from t_bit0) pairs drawn as vertical lines.
    """
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    difference = numpy.asarray(voltage) - numpy.asarray(reference)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    grid = numpy.linspace(-0.5 * ui, 1.5 * ui, 161)
    for index in range(count):
        start = t_bit0 + index * ui
        if start + grid[-1] > time_axis[-1] or start + grid[0] < time_axis[0]:
            continue
        trace = numpy.interp(start + grid, time_axis, difference)
        axes.plot(grid / ui, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axhline(0.0, color="black", linewidth=0.6)
    for (label, when), colour in zip(instants, ("tab:red", "tab:orange")):
        axes.axvline(when / ui, color=colour, linewidth=1.0, linestyle="--", label=label)
    if instants:
        axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input - vref (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def scan_plot(path, counts, trim_delays, vref_levels, title, trained=None):
    """The two-dimensional eye as the logic reads it back: error count per (trim, Vref) point.

    counts maps (vref_code, trim_code) to a count; trim_delays (s) and vref_levels (V) give
    the axes. trained is (trim_code, vref_code), marked with a cross.
    """
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    vrefs = sorted({vref for vref, _ in counts})
    trims = sorted({trim for _, trim in counts})
    grid = numpy.array([[counts[(vref, trim)] for trim in trims] for vref in vrefs], dtype=float)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    x = numpy.asarray(trim_delays)[trims] * 1e12
    y = numpy.asarray(vref_levels)[vrefs] * 1e3
    mesh = axes.pcolormesh(x, y, grid, shading="nearest", cmap="magma_r")
    figure.colorbar(mesh, ax=axes, label="errors per point")
    if trained is not None:
        axes.plot([trim_delays[trained[0]] * 1e12], [vref_levels[trained[1]] * 1e3], marker="x",
                  color="tab:cyan", markersize=9, markeredgewidth=2, linestyle="none", label="trained codes")
        axes.legend(fontsize=7, loc="upper right")
    # the open region and two steps around it; the far-end levels leave most Vref codes closed
    open_rows = [row for row, counts_of_row in enumerate(grid) if numpy.any(counts_of_row == 0)]
    if open_rows:
        low = y[max(0, open_rows[0] - 2)]
        high = y[min(len(y) - 1, open_rows[-1] + 2)]
        axes.set_ylim(low - (y[1] - y[0]) / 2, high + (y[1] - y[0]) / 2)
    axes.set_xlabel("strobe trim over code 0 (ps)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
