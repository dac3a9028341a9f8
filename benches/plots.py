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
