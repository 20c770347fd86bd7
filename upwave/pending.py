from pathlib import Path

from . import UpwaveError

SIGNOFF_ACCURACY = {"reference", "arcs"}
OWN_ACCURACY = {"csm", "capacitance", "rings", "sta", "yosys"}
MODEL_GATES = ("csm", "capacitance")
NOT_BUILT = "not built yet"
LEFT_OUT_ROW = "upwave:csm-left-out:"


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
    bad, ungated = [], []
    for key, reason in rows:
        name, check_name = key.split(":")[:2]
        if key.startswith(LEFT_OUT_ROW):
            parts = key[len(LEFT_OUT_ROW):].split(":")
            if len(parts) != 2 or parts[0] not in MODEL_GATES or not parts[1]:
                ungated.append(key)
        elif name == "upwave":
            if check_name in OWN_ACCURACY and not reason.startswith(NOT_BUILT):
                bad.append(key)
        elif check_name in SIGNOFF_ACCURACY:
            bad.append(key)
    problems = [f"accuracy checks stand on the pending list: {', '.join(bad)}"] if bad else []
    if ungated:
        problems.append(f"left-out rows name no gate of the model ({', '.join(MODEL_GATES)}) before CELL.PIN/CORNER: "
                        f"{', '.join(ungated)}")
    if problems:
        raise UpwaveError("; ".join(problems))


# models left out of build/csm, each for the gates that it misses

def left_out_models(left_out):
    """Every CELL.PIN/CORNER that csm.left_out names under any gate."""
    return {key for keys in left_out.values() for key in keys}


def excused(left_out, gate, key, passed):
    """(verdict, problem) of one model at one gate: a miss is excused only by an entry under that gate, and an entry
    under a gate that the model passes is itself a problem."""
    listed = key in left_out.get(gate, {})
    verdict = ("left out, " if key in left_out_models(left_out) else "") + ("pass" if passed else "miss")
    if passed and listed:
        return verdict, f"{key} is left out by csm.left_out.{gate} and passes the {gate} gate"
    if not passed and not listed:
        return verdict, f"{key} misses the {gate} gate"
    return verdict, None


def left_out_listed(left_out, path):
    """Every gate and model of csm.left_out stands on the pending list as upwave:csm-left-out:GATE:CELL.PIN/CORNER,
    and no other."""
    wanted = {f"{LEFT_OUT_ROW}{gate}:{key.split('__', 1)[-1]}" for gate, keys in left_out.items() for key in keys}
    listed = {key for key, _ in read(path) if key.startswith(LEFT_OUT_ROW)}
    problems = [f"{key} is left out by csm.left_out and has no row on {path}" for key in sorted(wanted - listed)]
    problems += [f"{key} stands on {path} but csm.left_out does not leave it out for that gate"
                 for key in sorted(listed - wanted)]
    return problems
