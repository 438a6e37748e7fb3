"""Copies of the channel's configuration for the record targets, outside signoff/."""

import os

CONFIG = "signoff/kadsense.toml"


def write_copy(path, extra="", replace=None):
    """Write the channel's configuration to path with text replaced and appended."""
    with open(CONFIG) as handle:
        text = handle.read()
    for old, new in (replace or {}).items():
        if old not in text:
            raise ValueError(f"{CONFIG} holds no {old}")
        text = text.replace(old, new)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text + extra)
    return path


def jobs(argv, default=2):
    """Simulations at once from a record target's arguments, [-j N]; None if they are off."""
    if len(argv) == 1:
        return default
    if len(argv) == 3 and argv[1] == "-j" and argv[2].isdigit() and int(argv[2]) > 0:
        return int(argv[2])
    return None
