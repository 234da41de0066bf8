import math
import re
from pathlib import Path

DECLARATION = Path(__file__).resolve().parent / "nominal.spice"
LINE = re.compile(r"^\.param\s+vref_nominal\s*=\s*(\S+)\s*$", re.M)


class NominalError(Exception):
    pass


def read_nominal(path=DECLARATION):
    """The declared nominal VREF in volts."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NominalError(f"cannot read the declared nominal: {error}") from None
    found = LINE.findall(text)
    if len(found) != 1:
        raise NominalError(f"{path} declares vref_nominal {len(found)} times, not once")
    try:
        volts = float(found[0])
    except ValueError:
        raise NominalError(f"{path} gives vref_nominal as {found[0]}, not a number") from None
    if not math.isfinite(volts) or volts <= 0:
        raise NominalError(f"{path} gives vref_nominal as {found[0]}, not a positive level")
    return volts
