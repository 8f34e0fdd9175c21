# ==============================================================================
# inputs.py : identity of the inputs behind a record
# ==============================================================================

import dataclasses
import hashlib
import json
import re

# part, and its name in a message
PARTS = (
    ("models",  "model file"),
    ("netlist", "netlist"),
    ("options", "option set"),
    ("corner",  "corner"),
)
NAMES = tuple(name for name, _ in PARTS)

_DIGEST = re.compile(r"[0-9a-f]{64}")


class InputError(Exception):
    pass


def digest(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


def _table(value):
    return json.dumps(dataclasses.asdict(value), sort_keys=True)


def identity(bench):
    """SHA-256 digests of the model file, netlist, option set and corner of a bench."""
    try:
        models = bench.models.read_bytes()
    except OSError:
        raise InputError(f"{bench.models}: no model file to identify") from None
    return {"models": digest(models), "netlist": digest(bench.netlist),
            "options": digest(_table(bench.options)), "corner": digest(_table(bench.corner))}


def garbled(recorded):
    """What is wrong with a recorded identity, or None when it is well formed."""
    if not isinstance(recorded, dict):
        return f"not a table of digests ({type(recorded).__name__})"
    missing = [name for name in NAMES if name not in recorded]
    if missing:
        return f"no {missing[0]} digest"
    extra = sorted(set(recorded) - set(NAMES))
    if extra:
        return f"unknown part {extra[0]!r}"
    for name in NAMES:
        value = recorded[name]
        if not isinstance(value, str) or not _DIGEST.fullmatch(value):
            return f"{name} is not a SHA-256 digest ({value!r})"
    return None


def failure(recorded, current, where):
    """Why the figures of a record are not those of the inputs now, or None.

    where names the record, as in "the stage 4 record PATH".
    """
    if recorded is None:
        return f"no identity: {where} carries no identity of its inputs"
    problem = garbled(recorded)
    if problem:
        return f"garbled identity: {where}, {problem}"
    changed = [label for name, label in PARTS if recorded[name] != current[name]]
    if changed:
        return f"stale: {where} was made from another {' and '.join(changed)}"
    return None
