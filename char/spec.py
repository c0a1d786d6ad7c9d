"""Specification rows of the sign-off configuration"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/feedforward-domino.toml"


class SpecError(ValueError):
    pass


def rows(config=CONFIG, root=ROOT):
    """{name: row} of every [[spec]] row of a configuration and of the files that it includes.

    Included paths are taken from the project's root, as signoff takes them. A missing or garbled file,
    an include that is no path, or a row named twice fails.
    """
    found = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            raise SpecError(f"{path} is included twice")
        seen.add(path.resolve())
        if not path.is_file():
            raise SpecError(f"{path} is missing")
        try:
            text = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise SpecError(f"{path}: {error}") from None

        # follow the includes
        included = text.get("include", [])
        included = [included] if isinstance(included, str) else included
        if not isinstance(included, list) or not all(isinstance(name, str) and name for name in included):
            raise SpecError(f"{path}: include must name files")
        pending += [Path(root, name) for name in included]

        # collect the rows
        for row in text.get("spec", []):
            name = row.get("name")
            if not isinstance(name, str) or not name:
                raise SpecError(f"{path}: a [[spec]] row has no name")
            if name in found:
                raise SpecError(f"{path}: row {name} is written twice")
            found[name] = row
    return found
