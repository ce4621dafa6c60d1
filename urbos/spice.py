# ----------------------------------------------------------------------------
# urbos/spice.py  ngspice batch runs of the command benches
# ----------------------------------------------------------------------------
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """An ngspice run that failed or left a record shorter than planned."""


# ----------------------------------------------------------------------------
# Failure lines
# ----------------------------------------------------------------------------
# ngspice 45 prints these on either stream, and after most of them it still
# exits 0 in batch mode. Each is matched as ngspice words it, so that a node,
# vector or title holding the word "error" does not trip the run.
FAILURES = [
    r"^\s*error\s*[:(]",                              # Error: ..., Error(parse.c...
    r"^\s*error on line\b",
    r"^\s*error during\b",                            # Error during 'write': ...
    r"\bfatal error\b",
    r"no such command available",
    r"\bno such vector\b",
    r"\bvector \S+ is not available\b",               # Warning from checkvalid
    r"^\s*meas\S* .* failed!",
    r"simulation interrupted",
    r"simulation\(s\) aborted",
    r"no simulations run",
    r"timestep too small",
    r"^\s*doAnalyses:",
    r"solution failed\b",                             # DC or transient solution failed
    r"source stepping failed",                        # the operating point fell back to a transient
    r"undefined parameter",
    r"cannot compute substitute",
    r"could not find\b",
    r"can't find model",
    r"unknown subckt",
    r"is not a valid .* line, ignored",
    r": no such file or directory",                   # a write into a missing folder
]
FAILURE = re.compile("|".join(f"(?:{pattern})" for pattern in FAILURES), re.IGNORECASE | re.MULTILINE)


def failures(log):
    """The lines of an ngspice log that report a failure."""
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


# ----------------------------------------------------------------------------
# Planned records
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Record:
    """A raw file that a run must leave, with its planned length: a time
    axis reaching `stop` within `step`, or exactly `points` points."""
    name: str
    stop: float = None
    step: float = None
    points: int = None


def raw_header(path):
    """(fields, variable names, data offset, binary) of the first plot of an
    ngspice raw file."""
    fields, names = {}, []
    offset = 0
    with open(path, "rb") as stream:
        for line in stream:
            offset += len(line)
            text = line.decode("latin-1").strip()
            if text in ("Binary:", "Values:"):
                return fields, names, offset, text == "Binary:"
            if line.startswith((b"\t", b" ")):
                names.append(text.split()[1].lower() if len(text.split()) > 1 else "")
            elif ":" in text:
                key, value = text.split(":", 1)
                fields[key.strip().lower()] = value.strip()
    raise SpiceError(f"{path} has no complete raw header")


def last_time(path, fields, offset, binary):
    """The last value of the first variable (time) of a real plot."""
    points = int(fields["no. points"])
    variables = int(fields["no. variables"])
    if binary:
        with open(path, "rb") as stream:
            stream.seek(offset + (points - 1) * variables * 8)
            return float(np.frombuffer(stream.read(8), dtype="<f8")[0])
    with open(path, "rb") as stream:
        stream.seek(offset)
        found = re.findall(rb"^\s*(\d+)\s+(\S+)", stream.read(), re.MULTILINE)
    if not found or int(found[-1][0]) != points - 1:
        raise SpiceError(f"{path} holds fewer value lines than its {points} points")
    return float(found[-1][1])


def check_record(path, planned):
    """Raise unless the raw file at `path` is as long as planned."""
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    fields, names, offset, binary = raw_header(path)
    try:
        points = int(fields["no. points"])
        variables = int(fields["no. variables"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path} has no point or variable count") from error
    complex_data = "complex" in fields.get("flags", "").lower()

    if binary:
        needed = offset + points * variables * (16 if complex_data else 8)
        if path.stat().st_size < needed:
            raise SpiceError(f"{path} holds {path.stat().st_size} bytes, its {points} points need {needed}")
    if planned.points is not None and points != planned.points:
        raise SpiceError(f"{path} holds {points} points, {planned.points} planned")
    if planned.stop is not None:
        if points == 0 or complex_data or names[:1] != ["time"]:
            raise SpiceError(f"{path} holds no time axis")
        short = shortfall([last_time(path, fields, offset, binary)], planned.stop, planned.step)
        if short:
            raise SpiceError(f"{path} {short}")


def shortfall(time, stop, step):
    """What a time axis lacks of reaching `stop` within `step`, or None."""
    if len(time) == 0:
        return f"no time point, {stop * 1e9:.3f} ns planned"
    if time[-1] < stop - step:
        return f"ends at {time[-1] * 1e9:.3f} ns, {stop * 1e9:.3f} ns planned"
    return None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(folder, deck, text, records=(), log="run.log"):
    """Write `text` as `deck` in `folder`, run it there with ngspice -b, keep
    stdout and stderr in `log`, and return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)

    # Records of an earlier run are removed first, so that a run which
    # writes nothing cannot pass on an old file.
    for planned in records:
        (folder / planned.name).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)

    reasons = []
    if result.returncode != 0:
        reasons.append(f"exit status {result.returncode}")
    found = failures(result.stdout) + failures(result.stderr)
    if found:
        reasons.append("; ".join(found[:3]) + (f" and {len(found) - 3} more" if len(found) > 3 else ""))
    if reasons:
        raise SpiceError(f"ngspice failed on {folder / deck} ({', '.join(reasons)}); see {folder / log}")

    for planned in records:
        check_record(folder / planned.name, planned)
    return folder
