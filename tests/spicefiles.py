import numpy as np


def write_wrdata(path, scale, **vectors):
    """Write vectors as ngspice's wrdata does after set wr_singlescale and set wr_vecnames.

    scale is a (name, values) pair. A complex vector takes two columns under one name.
    """
    names, columns = [scale[0]], [np.asarray(scale[1], dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def spoil(path, line, text):
    """Replace one line of a written file, counting the header as line 1."""
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")


def time_axis(stop, step):
    """Time from 0 to exactly stop, as a transient ends, in steps of at most step."""
    return np.linspace(0, stop, int(np.ceil(stop / step)) + 1)
