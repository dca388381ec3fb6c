"""Tables of a signoff configuration, with its included files read in."""

import tomllib
from pathlib import Path


def tables(config, key, root):
    """Every [[key]] table of a configuration, the included files' first, in the order signoff lists them.

    Included paths are taken from root, the project folder, as signoff takes them.
    """
    text = tomllib.loads(Path(config).read_text())
    included = text.get("include", [])
    found = []
    for path in [included] if isinstance(included, str) else included:
        found += tables(Path(root) / path, key, root)
    return found + text.get(key, [])
