import struct


def write_raw(path, names, columns, plotname="DC transfer characteristic"):
    """Write real columns as an ngspice binary raw file; the first column is the sweep."""
    write_columns(path, names, columns, plotname, complex_values=False)


def write_complex_raw(path, names, columns, plotname="AC Analysis"):
    """Write complex columns as an ngspice binary AC raw file; the first column is the frequency."""
    write_columns(path, names, columns, plotname, complex_values=True)


def write_columns(path, names, columns, plotname, complex_values):
    points = len(columns[0])
    header = [
        "Title: test case",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: complex" if complex_values else "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        for point in range(points):
            if complex_values:
                values = [part for column in columns for part in (column[point].real, column[point].imag)]
                handle.write(struct.pack(f"<{2 * len(names)}d", *values))
            else:
                handle.write(struct.pack(f"<{len(names)}d", *(column[point] for column in columns)))
