"""Reader of signoff/pending and the project's rules for it."""

import re
import tomllib
from pathlib import Path

KEY = re.compile(r"^(ixlib:[a-z_]+(:[A-Za-z0-9_*./-]+)?|plan:(cell|block|fault|part):[a-z0-9_]+)$")


class PendingError(ValueError):
    pass


def read(path):
    """Return [(key, reason)] of an open list."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: open list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if not KEY.match(fields[0]):
            raise PendingError(f"{path}:{number}: '{fields[0]}' is neither an ixlib check key nor a plan key")
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: {fields[0]} has no reason")
        if any(key == fields[0] for key, _ in rows):
            raise PendingError(f"{path}:{number}: {fields[0]} stands twice")
        rows.append((fields[0], fields[1]))
    return rows


def stretch_rows(limits_path):
    limits_path = Path(limits_path)
    try:
        limits = tomllib.loads(limits_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{limits_path}: {error}") from None
    return [spec["name"] for spec in limits.get("spec", []) if spec.get("stretch")]


def stretch_problems(pending_path, limits_path):
    """Stretch rows gate nothing, so one in the open list could never leave it."""
    stretch = set(stretch_rows(limits_path))
    return [f"{pending_path}: {key} names the stretch row {key.split(':')[2]}"
            for key, _ in read(pending_path)
            if key.startswith("ixlib:spec:") and key.split(":")[2] in stretch]
