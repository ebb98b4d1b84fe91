from dataclasses import dataclass
from pathlib import Path

SIGNOFF_NAME = "ppl_sg13g2"
SIGNOFF_CHECKS = {
    "lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed",
    "logic", "liberty", "arcs", "spec", "rebuilt", "goals", "faults",
}
LIBRARY_NAME = "library"
LIBRARY_CHECKS = {"cell", "bench", "fault", "block", "study", "figure", "check"}
TOOL_PREFIX = "tool:"
MIN_REASON_WORDS = 3


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    name: str
    check: str
    item: str | None
    reason: str

    @property
    def key(self):
        parts = [self.name, self.check] + ([self.item] if self.item else [])
        return ":".join(parts)

    @property
    def tool(self):
        return self.reason.startswith(TOOL_PREFIX)


def parse_row(text, line):
    fields = text.split(None, 1)
    if len(fields) < 2:
        raise PendingError(f"line {line}: no reason after the key")
    key, reason = fields[0], fields[1].strip()

    parts = key.split(":", 2)
    if len(parts) < 2 or not all(parts):
        raise PendingError(f"line {line}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
    name, check = parts[0], parts[1]
    item = parts[2] if len(parts) == 3 else None

    if name == SIGNOFF_NAME:
        if check not in SIGNOFF_CHECKS:
            raise PendingError(f"line {line}: unknown sign-off check {check!r}")
        if check == "lock":
            raise PendingError(f"line {line}: the lock check can't be pending")
    elif name == LIBRARY_NAME:
        if check not in LIBRARY_CHECKS:
            raise PendingError(f"line {line}: unknown library check {check!r}")
    else:
        raise PendingError(f"line {line}: unknown name {name!r}")

    words = reason.removeprefix(TOOL_PREFIX).split()
    if len(words) < MIN_REASON_WORDS:
        raise PendingError(f"line {line}: reason needs at least {MIN_REASON_WORDS} words")
    row = Row(line, name, check, item, reason)
    if row.tool and name != SIGNOFF_NAME:
        raise PendingError(f"line {line}: a tool: row must name a sign-off check")
    return row


def parse(text):
    rows = {}
    for line, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("#"):
            continue
        row = parse_row(stripped, line)
        if row.key in rows:
            raise PendingError(f"line {line}: duplicate key {row.key}, first on line {rows[row.key].line}")
        rows[row.key] = row
    return list(rows.values())


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    return parse(path.read_text())
