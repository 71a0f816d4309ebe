"""ixlib: SG13G2 Schmitt-trigger and TMR cell library."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write_output(path, text):
    """Write a generated view, making its folder, and say where it went."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
