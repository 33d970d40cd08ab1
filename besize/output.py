import os
from pathlib import Path


def write_text(path, text):
    """Write through a temporary name, so a failed run leaves the last good file in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temp = path.with_name(f".{os.getpid()}.{path.name}")
    temp.write_text(text)
    temp.replace(path)
    return path
