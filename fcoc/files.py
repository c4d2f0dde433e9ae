import tomllib
from pathlib import Path


def read_toml(path, error):
    """TOML file as a dict; a missing or garbled file raises error with the path."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None
