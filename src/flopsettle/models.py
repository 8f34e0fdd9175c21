# ==============================================================================
# models.py : device model subset for one corner
# ==============================================================================

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit library reader
# ------------------------------------------------------------------------------

@dataclass
class Statement:
    kind: str            # param, option, subckt, model
    name: str
    text: str
    source: str


@dataclass
class KitSection:
    statements: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)


_INCLUDE = re.compile(r'^\.inc(?:lude)?\s+"?([^"\s]+)"?', re.IGNORECASE)
_LIB_CALL = re.compile(r'^\.lib\s+"?([^"\s]+)"?\s+(\S+)', re.IGNORECASE)
_LIB_OPEN = re.compile(r'^\.lib\s+(\S+)\s*$', re.IGNORECASE)
_ENDL = re.compile(r'^\.endl\b', re.IGNORECASE)
_INLINE_COMMENT = re.compile(r'(;|\s\$\s).*$')


def _logical_lines(path):
    """Join '+' continuations; yield (line number, text)."""
    try:
        raw = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    current, start = None, 0
    for number, line in enumerate(raw, 1):
        line = _INLINE_COMMENT.sub("", line)
        stripped = line.strip()

        # comment lines may stand between a line and its continuations
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise ModelError(f"{path}:{number}: continuation line with nothing to continue")
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line.rstrip(), number
    if current is not None:
        yield start, current


def parse_lib_line(text):
    """A '.lib PATH SECTION' line, as signoff's header gives it."""
    match = _LIB_CALL.match(text.strip())
    if not match:
        raise ModelError(f"not a .lib line: {text.strip()!r}")
    return os.path.expandvars(match.group(1)), match.group(2)


def read_section(library, section):
    """Every statement of one .lib section, following its includes in order."""
    library = Path(library)
    if not library.is_file():
        raise ModelError(f"{library}: kit model library not found")
    kit = KitSection()
    found = _walk_library(library, section, kit)
    if not found:
        raise ModelError(f"{library}: no .lib section {section!r}")
    return kit


def _walk_library(library, section, kit):
    inside, found = False, False
    lines = list(_logical_lines(library))
    body = []
    for number, text in lines:
        stripped = text.strip()
        if not inside:
            match = _LIB_OPEN.match(stripped)
            if match and match.group(1).lower() == section.lower():
                inside, found = True, True
            continue
        if _ENDL.match(stripped):
            break
        body.append((number, text))
    if found:
        _read_lines(library, body, kit)
    return found


def _read_file(path, kit):
    _read_lines(Path(path), list(_logical_lines(path)), kit)


def _read_lines(path, lines, kit):
    index = 0
    while index < len(lines):
        number, text = lines[index]
        stripped = text.strip()
        lower = stripped.lower()
        where = f"{path}:{number}"
        index += 1
        if not stripped or stripped.startswith("*"):
            continue

        if lower.startswith(".inc"):
            match = _INCLUDE.match(stripped)
            if not match:
                raise ModelError(f"{where}: include line not understood")
            target = (path.parent / match.group(1)).resolve()
            if not target.is_file():
                raise ModelError(f"{where}: included file {target} not found")
            _read_file(target, kit)
        elif lower.startswith(".lib"):
            match = _LIB_CALL.match(stripped)
            if not match:
                raise ModelError(f"{where}: .lib line not understood")
            target = (path.parent / match.group(1)).resolve()
            if not _walk_library(target, match.group(2), kit):
                raise ModelError(f"{where}: no section {match.group(2)} in {target}")
        elif lower.startswith(".param"):
            kit.statements.append(Statement("param", "", stripped, where))
        elif lower.startswith(".option"):
            kit.statements.append(Statement("option", "", stripped, where))
        elif lower.startswith(".subckt"):
            name = stripped.split()[1].lower()
            block = [text]
            while True:
                if index >= len(lines):
                    raise ModelError(f"{where}: .subckt {name} has no .ends")
                inner_number, inner = lines[index]
                index += 1
                block.append(inner)
                if inner.strip().lower().startswith(".ends"):
                    break
            statement = Statement("subckt", name, "\n".join(block), where)
            kit.subckts[name] = statement
            kit.statements.append(statement)
        elif lower.startswith(".model"):
            name = stripped.split()[1].lower()
            statement = Statement("model", name, text, where)
            kit.models.setdefault(name, []).append(statement)
            kit.statements.append(statement)
        elif lower.startswith((".end", ".title")):
            continue
        else:
            raise ModelError(f"{where}: unexpected top-level line in model library: {stripped[:60]!r}")


# ------------------------------------------------------------------------------
# Device selection
# ------------------------------------------------------------------------------

def devices_of_netlist(text):
    """Subcircuit names that X lines of a netlist instantiate."""
    names = set()
    for line in _join_continuations(text):
        stripped = line.strip()
        if not stripped or stripped[0] not in "xX":
            continue
        words = [word for word in stripped.split() if "=" not in word]
        if len(words) >= 2:
            names.add(words[-1].lower())
    return names


def _join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.strip().startswith("+") and out:
            out[-1] += " " + line.strip()[1:]
        else:
            out.append(line)
    return out


def _models_used(subckt_text):
    """Model base names that the M lines of a subcircuit name."""
    used = set()
    for line in _join_continuations(subckt_text):
        stripped = line.strip()
        if stripped[:1] in "mM":
            words = [word for word in stripped.split() if "=" not in word]
            if len(words) >= 6:
                used.add(words[5].lower())
    return used


def select(kit, devices):
    """Subcircuits reachable from the devices, and the top-level models they use."""
    wanted, queue = set(), [device.lower() for device in devices]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in kit.subckts:
            raise ModelError(f"device {name} is not defined by the kit's model library")
        wanted.add(name)
        body = kit.subckts[name].text.split("\n", 1)[-1]
        queue.extend(devices_of_netlist(body) & set(kit.subckts))
    models = set()
    for name in wanted:
        for base in _models_used(kit.subckts[name].text):
            models |= {model for model in kit.models if model == base or model.startswith(base + ".")}
    return wanted, models


# ------------------------------------------------------------------------------
# Subset writer
# ------------------------------------------------------------------------------

def write_subset(kit, devices, path, origin):
    subckts, models = select(kit, devices)
    out = [
        f"* device model subset for {', '.join(sorted(devices))}",
        f"* statements taken from {origin}, continuation lines joined",
    ]
    written = set()
    for statement in kit.statements:
        if statement.kind in ("param", "option"):
            out.append(statement.text)
        elif statement.kind == "subckt" and statement.name in subckts and statement.name not in written:
            out.append(kit.subckts[statement.name].text)
            written.add(statement.name)
        elif statement.kind == "model" and statement.name in models:
            out.append(statement.text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def build_models(lib_line, netlists, path):
    """Stage 1: the subset file of one corner from a '.lib PATH SECTION' line."""
    library, section = parse_lib_line(lib_line)
    kit = read_section(library, section)
    devices = set()
    for text in netlists:
        devices |= devices_of_netlist(text)
    devices &= set(kit.subckts) | {name for name in devices if name.startswith("sky130_fd_pr__")}
    return write_subset(kit, devices, path, f"{library} section {section}")
