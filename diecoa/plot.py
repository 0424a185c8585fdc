"""Plot a pulse record: python3 -m diecoa.plot RECORD PNG."""

import sys

from .waves import MeasureError, column, read_table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m diecoa.plot RECORD PNG")
    try:
        table = read_table(argv[0])
        time = [value * 1e6 for value in column(table, "time", argv[0])]
        out = [value * 1e6 for value in column(table, "dout", argv[0])]
        enable = column(table, "en", argv[0])
    except MeasureError as error:
        sys.exit(f"plot: {error}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, out, label="iout(OUTP) - iout(OUTN)")
    axis.plot(time, [20 * value / max(enable) for value in enable], ":", label="EN (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="center", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"plot: wrote {argv[1]}")


if __name__ == "__main__":
    main()
