import os
from pathlib import Path

KIT = "ihp-sg13g2"
DEFAULT_ROOT = Path("/opt/pdk")


def root():
    """PDK_ROOT from the environment where it holds the kit, else the machine's default."""
    given = os.environ.get("PDK_ROOT")
    if given and (Path(given) / KIT).is_dir():
        return Path(given)
    return DEFAULT_ROOT


def environment(pdk_root=None, **extra):
    """The process environment with PDK pointing at this kit, because the machine points it at another."""
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root or root()), **extra)
