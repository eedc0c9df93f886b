import csv
import math
import os
import subprocess
import tempfile
import tomllib
from pathlib import Path

from mostrain.errors import Failure

ROOT = Path(__file__).resolve().parent.parent


def replace(path, text):
    """Write a file whole or not at all, so a failed step leaves the earlier result in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        # mkstemp opens the file for its owner alone
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        with os.fdopen(handle, "wb" if isinstance(text, bytes) else "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def toml(path, what="file"):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise Failure(f"{what} {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Failure(f"{what} {path} cannot be read: {error}") from None


def table(path, what, columns, numbers=(), key=None):
    """The rows of a CSV table that holds the given columns. The numbers become finite floats, and key, where given, names
    a column whose values must be filled and unique."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise Failure(f"{what} {path} is missing") from None
    records = list(csv.reader(lines))
    if not records:
        raise Failure(f"{what} {path} is empty")
    header = records[0]
    missing = [column for column in (*columns, *numbers) if column not in header]
    if missing:
        raise Failure(f"{what} {path} has no column {missing[0]}")
    rows, seen = [], set()
    for number, record in enumerate(records[1:], 2):
        where = f"{path} line {number}"
        if len(record) != len(header):
            raise Failure(f"{where} has {len(record)} fields, not {len(header)}")
        row = dict(zip(header, record))
        for column in numbers:
            try:
                row[column] = float(row[column])
            except ValueError:
                raise Failure(f"{where}: {column} {row[column]!r} is no number") from None
            if not math.isfinite(row[column]):
                raise Failure(f"{where}: {column} is no finite number")
        if key is not None:
            if not row[key] or row[key] in seen:
                raise Failure(f"{where}: {key} {row[key]!r} is empty or comes a second time")
            seen.add(row[key])
        rows.append(row)
    if not rows:
        raise Failure(f"{what} {path} holds no row")
    return rows


def revision():
    """' at commit HASH' where git knows the project, with a note when the work tree differs from it."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return ""
    if found.returncode != 0 or not found.stdout.strip():
        return ""

    # the model file is rewritten by every sizing, so its own change does not count
    changed = [line for line in status.stdout.splitlines() if line[3:] != "models/derate.toml"]
    return f" at commit {found.stdout.strip()}" + (" with local changes" if status.returncode != 0 or changed else "")
