from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rc: str = "nom"


# the specification's CI corners first, then the crossings of its operating range
CORNERS = (
    Corner("tt", "tt", 1.80, 27),
    Corner("ss_hot", "ss", 1.62, 85, "high"),
    Corner("ff_cold", "ff", 1.98, -40, "low"),
    Corner("ss_cold", "ss", 1.62, -40),
    Corner("ff_hot", "ff", 1.62, 85),
    Corner("ff_high_rc", "ff", 1.98, -40, "high"),
    Corner("ss_low_rc", "ss", 1.62, 85, "low"),
    Corner("sf_hot", "sf", 1.62, 85),
    Corner("fs_hot", "fs", 1.62, 85),
    Corner("sf_cold", "sf", 1.98, -40),
    Corner("fs_cold", "fs", 1.98, -40),
)
CI = ("tt", "ss_hot", "ff_cold")

# the device tables depend on process and temperature alone
SUPPLY_MAX = 2.0


class CornerError(ValueError):
    pass


def named(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r}; the corners are {', '.join(corner.name for corner in CORNERS)}")


def device_corners():
    """Distinct (process, temperature) pairs of the corner list, in list order."""
    return list(dict.fromkeys((corner.process, corner.temp) for corner in CORNERS))
