from pathlib import Path

from . import UpwaveError

SIGNOFF_ACCURACY = {"reference", "arcs"}
OWN_ACCURACY = {"csm", "capacitance-gate", "rings", "sta"}
NOT_BUILT = "not built yet"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise UpwaveError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise UpwaveError(f"{path}:{number}: a row is a key and a reason of three words or more: {line}")
        key, reason = parts[0], parts[1].strip()
        if key.count(":") < 1:
            raise UpwaveError(f"{path}:{number}: key {key} is not NAME:CHECK[:ITEM]")
        rows.append((key, reason))
    return rows


def show(rows):
    width = max((len(key) for key, _ in rows), default=0)
    lines = [f"signoff/pending: {len(rows)} open rows"]
    lines += [f"  {key.ljust(width)}  {reason}" for key, reason in rows]
    return "\n".join(lines)


def check(rows):
    """An accuracy check that was built and missed may not be parked on the list."""
    bad = []
    for key, reason in rows:
        name, check_name = key.split(":")[:2]
        if name == "upwave":
            if check_name in OWN_ACCURACY and not reason.startswith(NOT_BUILT):
                bad.append(key)
        elif check_name in SIGNOFF_ACCURACY:
            bad.append(key)
    if bad:
        raise UpwaveError(f"accuracy checks stand on the pending list: {', '.join(bad)}")
