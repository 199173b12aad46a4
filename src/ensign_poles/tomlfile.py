"""TOML input files"""

from __future__ import annotations

import tomllib
from pathlib import Path


def read_toml(path: Path | str, what: str, error: type[Exception]) -> dict:
    """A TOML file as a dict; a missing or garbled file raises `error` naming `what` and the path."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} does not exist") from None
    except UnicodeDecodeError:
        raise error(f"{what} {path} is not UTF-8 text") from None
    except OSError as problem:
        raise error(f"{what} {path} cannot be read: {problem.strerror or problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None
