import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def spice_ports():
    for line in (ROOT / "design" / "rakwa.sp").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "rakwa"]:
            return fields[2:]
    raise AssertionError("design/rakwa.sp has no subcircuit rakwa")


def verilog_ports(text):
    header = re.search(r"module\s+rakwa\s*\((.*?)\);", text, re.S)
    assert header, "no module rakwa"
    ports = []
    for declaration in header.group(1).split(","):
        fields = declaration.split()
        assert fields[0] in ("input", "output", "inout") and fields[1] == "wire", declaration
        ports.append((fields[0], fields[2]))
    return ports


def test_port_module_has_the_netlists_pins_in_order():
    ports = verilog_ports((ROOT / "design" / "rakwa.sv").read_text())
    assert [name for _, name in ports] == spice_ports()
    directions = dict((name, direction) for direction, name in ports)
    assert directions["out"] == "output"
    assert directions["vdd"] == directions["vss"] == "inout"
    assert all(direction == "input" for name, direction in directions.items() if name not in ("out", "vdd", "vss"))


def test_port_module_reader_refuses_a_port_without_direction():
    with pytest.raises(AssertionError):
        verilog_ports("module rakwa (\n    wire in_i,\n    output wire out\n);\nendmodule\n")


def test_port_module_compiles():
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    result = subprocess.run([iverilog, "-g2012", "-o", "/dev/null", str(ROOT / "design" / "rakwa.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
