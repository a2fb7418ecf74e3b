# ----------------------------------------------------------------------------
# conftest.py  Shared helpers of the measurement tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest


def write_table(path, columns):
    """A wrdata table as ngspice writes it: a complex column is its name twice, real then imaginary."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{name:<15}" for name in names)]
    rows += [" ".join(f"{value: .8e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
