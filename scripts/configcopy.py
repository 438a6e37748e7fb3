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
