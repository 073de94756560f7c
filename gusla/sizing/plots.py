# Plots of the gm/ID tables

from pathlib import Path

from matplotlib.figure import Figure

from gusla.sizing.gmid import DATA, table

LENGTHS = (0.5, 1, 2, 3, 4)
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)

# Plot gm/ID where the figures of a design are read, from weak to strong inversion
GM_ID_RANGE = (2, 25)


def panels(figure, title):
    """Return the four axes of one page: ID/W, gm/gds and fT against gm/ID, and gm/ID against VGS."""
    figure.suptitle(title)
    axes = figure.subplots(2, 2)
    labels = [("VGS magnitude, V", "gm/ID, 1/V"), ("gm/ID, 1/V", "ID/W, A/um"),
              ("gm/ID, 1/V", "gm/gds"), ("gm/ID, 1/V", "fT, Hz")]
    for axis, (x_label, y_label) in zip(axes.flat, labels):
        axis.set_xlabel(x_label)
        axis.set_ylabel(y_label)
        axis.grid(True, which="both", alpha=0.3)
    for axis in list(axes.flat)[1:]:
        axis.set_yscale("log")
        axis.set_xlim(*GM_ID_RANGE)
    return axes.flat


def draw(axes, found, label):
    """Draw one table into the four axes."""
    columns = found.columns
    axes[0].plot(columns["vgs_v"], columns["gm_id_per_v"], label=label)
    for axis, name in zip(axes[1:], ("id_w_a_per_um", "gm_gds", "ft_hz")):
        axis.plot(columns["gm_id_per_v"], columns[name], label=label)


def plot_tables(out, folder=DATA, log=print):
    """Draw each device's tables against L at tt, 27 C, and against the corners at L 1 um."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for type in ("nfet", "pfet"):

        # Lengths at the typical corner
        figure = Figure(figsize=(11, 8))
        axes = list(panels(figure, f"{type}_g5v0d10v5 at tt, 27 C, |VDS| 1 V, by L"))
        for length in LENGTHS:
            draw(axes, table(type, "tt", 27, length, 1, folder=folder), f"L {length:g} um")
        axes[0].legend()
        written.append(save(figure, out / f"{type}_lengths.png", log))

        # Corners at L 1 um
        figure = Figure(figsize=(11, 8))
        axes = list(panels(figure, f"{type}_g5v0d10v5 at L 1 um, |VDS| 1 V, by corner"))
        for process in PROCESSES:
            for temp in TEMPERATURES:
                draw(axes, table(type, process, temp, 1, 1, folder=folder), f"{process} {temp} C")
        axes[0].legend(fontsize="small")
        written.append(save(figure, out / f"{type}_corners.png", log))
    return written


def save(figure, path, log):
    """Write a figure as a PNG and close it."""
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    log(f"gmid plots: wrote {path}")
    return path
