import re
import tomllib

import pytest


def tool_corners(text):
    block = re.search(r"variable corners \{(.*?)\n    \}", text, re.S)
    if block is None:
        raise ValueError("no corner table in the Tcl source")
    corners = {}
    for line in block.group(1).strip().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+\{process (\w+) vdd ([\d.]+)\s+temp (-?\d+)\s+res (\w+)\}", line)
        if match is None:
            raise ValueError(f"unparsed corner line: {line!r}")
        name, process, vdd, temp, res = match.groups()
        corners[name] = {"process": process, "vdd": float(vdd), "temp": int(temp), "res": res}
    return corners


def locked_corners(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"], "res": c["res"]}
            for c in table["corner"]}


def test_tool_corners_equal_the_specification(root):
    tool = tool_corners((root / "tcl/terbik/common.tcl").read_text())
    assert tool == locked_corners(root / "signoff/bbics.limits.toml")


def test_garbled_corner_line_fails():
    text = "    variable corners {\n        tt {process tt vdd one temp 27 res typ}\n    }"
    with pytest.raises(ValueError, match="unparsed corner line"):
        tool_corners(text)


def test_missing_corner_table_fails():
    with pytest.raises(ValueError, match="no corner table"):
        tool_corners("namespace eval terbik {}")
