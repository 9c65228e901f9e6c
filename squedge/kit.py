# ==============================================================================
# kit.py   paths into the ihp-sg13g2 kit under PDK_ROOT
# ==============================================================================
import os

KIT = "ihp-sg13g2"
STDCELL_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class KitError(RuntimeError):
    """PDK_ROOT is not set, or no ihp-sg13g2 kit lies under it."""


def folder():
    """The kit folder, $PDK_ROOT/ihp-sg13g2."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    path = os.path.join(root, KIT)
    if not os.path.isfile(os.path.join(path, STDCELL_NETLIST)):
        raise KitError(f"PDK_ROOT={root} holds no {KIT} kit ({STDCELL_NETLIST} is missing)")
    return path


class KitPath(os.PathLike):
    """A path inside the kit, looked up when it is used.

    Modules name their kit files at import in this form, so that the unit
    tests import them without a kit and every bench checks PDK_ROOT when it
    opens or writes the first such path."""

    def __init__(self, relative=""):
        self.relative = relative

    def __fspath__(self):
        return os.path.join(folder(), self.relative) if self.relative else folder()

    def __str__(self):
        return self.__fspath__()

    def __format__(self, spec):
        return format(str(self), spec)

    def __repr__(self):
        return f"KitPath({self.relative!r})"


PDK = KitPath()
STDCELLS = KitPath(STDCELL_NETLIST)
