"""Datasheet prose of a domino gate"""

import re
import string
import tomllib
from pathlib import Path

from .cells import CELL_FOLDER, CellError

FILE = "sheet.toml"
TEXTS = ("data_arcs", "widths", "held", "noise", "figure")  # one paragraph each, held may have several
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


def path(cell, folder=CELL_FOLDER):
    return Path(folder, cell.name, FILE)


def read(cell, folder=CELL_FOLDER):
    """{path, traces: [node, ...], text name: [paragraph, ...]} of a cell's sheet.toml, checked against its
    description."""
    source = path(cell, folder)
    if not source.is_file():
        raise CellError(f"the datasheet prose {source} is missing")
    try:
        found = tomllib.loads(source.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"{source}: {error}") from None
    known = {"traces", *TEXTS}
    if set(found) != known:
        wrong = sorted(set(found) ^ known)
        raise CellError(f"{source}: {', '.join(wrong)} missing or unknown; the file holds exactly "
                        f"{', '.join(sorted(known))}")

    # check the drawn nodes: the clock and the output, each once, and other nodes by name
    traces = found["traces"]
    if not isinstance(traces, list) or not all(isinstance(name, str) and NAME.match(name) for name in traces):
        raise CellError(f"{source}: traces must be a list of node names")
    if len(set(name.lower() for name in traces)) != len(traces):
        raise CellError(f"{source}: traces names a node twice")
    for needed in (cell.clock, cell.output.name):
        if needed not in traces:
            raise CellError(f"{source}: traces must hold {needed}")
    supplies = {"VDD", "VSS"} & {name.upper() for name in traces}
    if supplies:
        raise CellError(f"{source}: traces may not name the supply {', '.join(sorted(supplies))}")

    # check each text: a string, or a list of paragraphs for held, every field a plain name
    texts = {"path": source, "traces": list(traces)}
    for key in TEXTS:
        value = found[key]
        paragraphs = value if key == "held" and isinstance(value, list) else [value]
        if not paragraphs or not all(isinstance(text, str) and text.strip() for text in paragraphs):
            raise CellError(f"{source}: {key} must be {'one or more paragraphs' if key == 'held' else 'a paragraph'}")
        for text in paragraphs:
            try:
                fields = [field for _, field, _, _ in string.Formatter().parse(text) if field is not None]
            except ValueError as error:
                raise CellError(f"{source}: the {key} text cannot be read: {error}") from None
            for field in fields:
                if not re.match(r"[A-Za-z_]\w*(\[\w+\])*$", field):
                    raise CellError(f"{source}: the {key} text has the field {{{field}}}, which is no name")
        texts[key] = [" ".join(text.split()) for text in paragraphs]
    return texts


def fill(texts, key, fields):
    """The paragraphs of one text with its fields filled in; a field without a figure fails."""
    filled = []
    for text in texts[key]:
        try:
            filled.append(text.format(**fields))
        except KeyError as error:
            raise CellError(f"{texts['path']}: the {key} text names {error}, of which the run gave no figure") from None
        except (IndexError, ValueError, TypeError, AttributeError) as error:
            raise CellError(f"{texts['path']}: the {key} text cannot be filled: {error}") from None
    return filled
