import os
import tempfile
import tomllib
from pathlib import Path

from mostrain.errors import Failure


def replace(path, text):
    """Write a file whole or not at all, so a failed step leaves the earlier result in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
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
