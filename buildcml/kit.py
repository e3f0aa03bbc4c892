# ---------------------------------------------------------------------------
# kit.py                      IHP SG13G2 kit paths and corners
# ---------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_dir(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"unknown kit '{name}': buildcml draws only for {KIT_NAME}")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root()}")
    return path


def klayout_path(name=KIT_NAME):
    return kit_dir(name) / "libs.tech" / "klayout"


def lvs_script(name=KIT_NAME):
    return klayout_path(name) / "tech" / "lvs" / "run_lvs.py"


def drc_rules(name=KIT_NAME):
    return klayout_path(name) / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def model_dir(name=KIT_NAME):
    return kit_dir(name) / "libs.tech" / "ngspice" / "models"


def tech_lef(name=KIT_NAME):
    return kit_dir(name) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def stdcell_spice(name=KIT_NAME):
    return kit_dir(name) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def stdcell_liberty(name=KIT_NAME):
    """The kit's typical standard-cell Liberty at its nominal supply."""
    return kit_dir(name) / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def mos_lib_line(section="mos_tt", name=KIT_NAME):
    return f".lib {model_dir(name)}/cornerMOSlv.lib {section}"


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    vcc: float
    temp: float
    hbt: str
    res: str
    cap: str

    def lib_lines(self, name=KIT_NAME):
        models = model_dir(name)
        return [
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
        ]


# name                  VCC     temp   hbt     res     cap
CORNERS = {
    "typ":  Corner("typ",  3.950, 27,    "typ",  "typ",  "typ"),
    "slow": Corner("slow", 3.871, 100,   "wcs",  "wcs",  "wcs"),
    "fast": Corner("fast", 4.029, 0,     "bcs",  "bcs",  "bcs"),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}', expected one of {', '.join(CORNERS)}") from None
