"""Shared Python helpers of the Heltra benches, model and tools."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDRV_NOM_FILE = ROOT / "benches" / "vdrv_nom.inc"


def read_vdrv_nom(path=VDRV_NOM_FILE):
    """The driver rail's nominal level (V) from the decks' one definition, the line
    '.param vdrv_nom=X' of benches/vdrv_nom.inc; a missing file or line raises ValueError."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    found = re.findall(r"^\s*\.param\s+vdrv_nom\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} lines '.param vdrv_nom=...', not one")
    value = float(found[0])
    if not 0 < value < 1.2:
        raise ValueError(f"{path}: vdrv_nom = {value} V is not a driver rail level")
    return value


VDRV_NOM = read_vdrv_nom()
