import math
import re
import subprocess
import threading
from collections.abc import Iterable
from pathlib import Path

import numpy as np

LOG_NAME = "ngspice.log"
STDERR_MARKER = "\n* stderr\n"

# Log lines that mean a run cannot be trusted, even when ngspice exits with 0
ERROR_PATTERNS: dict[str, re.Pattern[str]] = {
    "error line": re.compile(r"^\s*error", re.IGNORECASE),
    "missing vector": re.compile(r"no such vector", re.IGNORECASE),
    "vector not available": re.compile(r"not available or has zero length", re.IGNORECASE),
    "analysis failed": re.compile(r"doAnalyses:", re.IGNORECASE),
    "analysis aborted": re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    "operating point failed": re.compile(r"Transient op", re.IGNORECASE),
    "timestep too small": re.compile(r"timestep too small", re.IGNORECASE),
    "singular matrix": re.compile(r"singular matrix", re.IGNORECASE),
    "interrupted": re.compile(r"simulation interrupted", re.IGNORECASE),
    "measure failed": re.compile(r"\bmeas(ure)?\b.*\bfailed", re.IGNORECASE),
}

# echo prints 6 digits and meas 7, so one figure can appear rounded both ways
PRINT_RTOL = 1e-5

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


class SimulationError(Exception):
    """An ngspice run or its output cannot be used."""


class MissingFigure(SimulationError, KeyError):
    """A figure the bench asked for is not in the log."""

    def __str__(self) -> str:
        return str(self.args[0]) if self.args else ""


def first_error(text: str) -> str | None:
    """Description of the first log line matching ERROR_PATTERNS, or None."""
    for number, line in enumerate(text.splitlines(), start=1):
        for label, pattern in ERROR_PATTERNS.items():
            if pattern.search(line):
                return f"{label} in log line {number}: {line.strip()}"
    return None


def check_log(text: str) -> None:
    """Raise SimulationError when the log has a line matching ERROR_PATTERNS."""
    first = first_error(text)
    if first:
        raise SimulationError(first)


def run(deck: Path, folder: Path, timeout_count: int | None = None,
        stop_on: re.Pattern[str] | None = None) -> str:
    """Run `ngspice -b deck` in folder, keep the output in folder/ngspice.log and return stdout.

    stdout and stderr are read apart, because ngspice writes its notes to
    stderr unbuffered while stdout is written in blocks, so one shared pipe
    can split a printed figure. The log holds stdout, then stderr after a
    marker line. Both are checked for errors, and figures come from stdout.

    timeout_count limits the number of output lines of both streams. ngspice
    is stopped and the run fails once it writes more, which catches a run
    that loops on warnings. There is no wall-clock limit.

    stop_on stops ngspice at the first line of either stream that it matches,
    and the run fails with that line, so that a caller that will rerun the
    deck another way need not wait for the rest.
    """
    deck = Path(deck).resolve()
    folder = Path(folder)
    if not deck.is_file():
        raise SimulationError(f"deck {deck} does not exist")
    if not folder.is_dir():
        raise SimulationError(f"run folder {folder} does not exist")
    if timeout_count is not None and timeout_count < 1:
        raise ValueError(f"timeout_count must be positive, got {timeout_count!r}")

    try:
        process = subprocess.Popen(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            errors="replace",
        )
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from error

    out_lines: list[str] = []
    err_lines: list[str] = []
    runaway = threading.Event()
    stopped: list[str] = []

    def collect(stream, lines):
        for line in stream:
            lines.append(line)
            if timeout_count is not None and len(out_lines) + len(err_lines) > timeout_count:
                if not runaway.is_set():
                    runaway.set()
                    process.kill()
                break
            if stop_on is not None and stop_on.search(line):
                if not stopped:
                    stopped.append(line.strip())
                    process.kill()
                break

    with process:
        assert process.stdout is not None and process.stderr is not None
        reader = threading.Thread(target=collect, args=(process.stderr, err_lines))
        reader.start()
        collect(process.stdout, out_lines)
        reader.join()
        returncode = process.wait()

    text = "".join(out_lines)
    errors = "".join(err_lines)
    (folder / LOG_NAME).write_text(text + STDERR_MARKER + errors)

    if runaway.is_set():
        raise SimulationError(f"ngspice wrote more than {timeout_count} lines and was stopped")
    if stopped:
        first = first_error(stopped[0]) or stopped[0]
        raise SimulationError(f"{first.replace(' in log line 1', '')} (ngspice was stopped there)")
    if returncode != 0:
        first = first_error(errors) or first_error(text)
        detail = f": {first}" if first else ""
        raise SimulationError(f"ngspice exited with {returncode}{detail}, see {folder / LOG_NAME}")
    check_log(text)
    check_log(errors)
    return text


def _parse_number(field: str) -> float:
    if not NUMBER.fullmatch(field):
        raise ValueError(field)
    return float(field)


def read_table(path: Path) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    The header names every column. A complex vector takes two adjacent
    columns with the same name (real, then imaginary part) and comes back as
    a complex array. Leading lines starting with '#' are comments.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error

    rows = [line.split() for line in text.splitlines()]
    rows = [row for row in rows if row]
    while rows and rows[0][0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise SimulationError(f"{path} is empty")

    header = rows[0]
    if any(NUMBER.fullmatch(name) for name in header):
        raise SimulationError(f"{path} has no header line (set wr_vecnames)")
    if len(rows) < 2:
        raise SimulationError(f"{path} has a header but no data")

    # Values
    data = np.empty((len(rows) - 1, len(header)))
    for index, row in enumerate(rows[1:]):
        line_number = index + 2
        if len(row) != len(header):
            raise SimulationError(
                f"{path} data row {line_number} has {len(row)} fields, header has {len(header)}"
            )
        try:
            data[index] = [_parse_number(field) for field in row]
        except ValueError as error:
            raise SimulationError(f"{path} data row {line_number}: not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} contains NaN or infinite values")

    # Columns to vectors
    table: dict[str, np.ndarray] = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if name in table:
            raise SimulationError(f"{path}: vector {name} appears twice (set wr_singlescale)")
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def figures(text: str, names: Iterable[str] | None = None) -> dict[str, float]:
    """Values of log lines "name = number" (echo, print and meas output).

    Lines whose value is not a number are skipped, unless the name is one of
    names, which must all be present. A name printed twice raises
    SimulationError unless both values agree to PRINT_RTOL.
    """
    wanted = None if names is None else list(names)
    values: dict[str, float] = {}

    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if NUMBER.fullmatch(field):
            value = float(field)
        elif wanted is not None and name in wanted:
            raise SimulationError(f"figure {name} is not a number: {line.strip()}")
        else:
            continue
        if name in values and not math.isclose(values[name], value, rel_tol=PRINT_RTOL):
            raise SimulationError(f"figure {name} printed with two values, {values[name]} and {value}")
        values[name] = value

    if wanted is None:
        return values
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MissingFigure(f"figures missing from the log: {', '.join(missing)}")
    return {name: values[name] for name in wanted}


def figure(text: str, name: str) -> float:
    """One figure from the log; SimulationError when it is missing or garbled."""
    return figures(text, [name])[name]
