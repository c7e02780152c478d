"""Paths into the process kit under $PDK_ROOT."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
STDCELL = "sg13g2_stdcell"


class KitError(RuntimeError):
    """The kit or one of its files cannot be found or read."""


def kit_root(kit=KIT, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} not found under {root}")
    return path


def kit_file(relative, kit=KIT, pdk_root=None):
    path = kit_root(kit, pdk_root) / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def stdcell_lef(kit=KIT, pdk_root=None):
    return kit_file(f"libs.ref/{STDCELL}/lef/{STDCELL}.lef", kit, pdk_root)


def tech_lef(kit=KIT, pdk_root=None):
    return kit_file(f"libs.ref/{STDCELL}/lef/sg13g2_tech.lef", kit, pdk_root)


def stdcell_gds(kit=KIT, pdk_root=None):
    return kit_file(f"libs.ref/{STDCELL}/gds/{STDCELL}.gds", kit, pdk_root)


def stdcell_spice(kit=KIT, pdk_root=None):
    return kit_file(f"libs.ref/{STDCELL}/spice/{STDCELL}.spice", kit, pdk_root)
