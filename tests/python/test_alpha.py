import subprocess

import numpy as np
import pytest

# Table I of "Laser attacks on integrated circuits: from CMOS to FD-SOI"
# (section III.C), entered here apart from the Tcl table
A = np.array([0.5527, -0.4933, 0.07375, 0.1064])
B = np.array([-2.16, -2.448, -1.335, -1.117])
C = np.array([4.396, 4.297, 54.43, 11.03])


def alpha(distances):
    x = np.asarray(distances, dtype=float)[:, None]
    return (A * np.exp(-(((x - B) / C) ** 2))).sum(axis=1)


def parse_alpha(text, count):
    values = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"unparsed line: {line!r}")
        values.append(float(fields[1]))
    if len(values) != count:
        raise ValueError(f"{len(values)} values for {count} distances")
    return np.array(values)


def tool_alpha(root, distances):
    result = subprocess.run([str(root / "bin/terbik"), "map", "alpha", *distances],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(result.stderr)
    return parse_alpha(result.stdout, len(distances))


def test_fifty_distances_agree(root):
    distances = np.linspace(0.0, 20.0, 50)
    tool = tool_alpha(root, [f"{x:.6f}" for x in distances])
    assert np.max(np.abs(tool - alpha(distances))) < 1e-6


def test_peak_as_published():
    assert round(float(alpha([0.0])[0]), 4) == 0.2566


def test_tool_refuses_negative_distance(root):
    with pytest.raises(RuntimeError, match="not a length"):
        tool_alpha(root, ["-0.1"])


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        parse_alpha("0 0.2566\n1 0.24 extra\n", 2)


def test_missing_value_fails():
    with pytest.raises(ValueError, match="1 values for 2"):
        parse_alpha("0 0.2566\n", 2)
