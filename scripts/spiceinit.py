"""The ngspice start-up file of a run folder: one thread and the kit's compiled device models."""

import os
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceinitError(Exception):
    """The kit's compiled models can't be found."""


def osdi_folder():
    if not os.environ.get("PDK_ROOT"):
        raise SpiceinitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")


def write(folder):
    """Write .spiceinit into folder; every model file must exist, since ngspice only warns on a missing one."""
    osdi = osdi_folder()
    missing = [name for name in OSDI_MODELS if not (osdi / name).is_file()]
    if missing:
        raise SpiceinitError(f"{osdi} lacks {', '.join(missing)}")
    path = Path(folder, ".spiceinit")
    path.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI_MODELS))
    return path
