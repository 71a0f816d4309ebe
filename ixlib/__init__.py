"""ixlib: SG13G2 Schmitt-trigger and TMR cell library."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
