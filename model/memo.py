"""Figures of a simulation kept under the exact deck that produced them.

The trimmed bench needs, at each of its four supply and temperature points, the code found by the
one-shot trim at 27 C, 1.2 V of the same process corner: the same mid-code run each time. A run
that finds its deck here reads the figure instead of simulating it again. The key is the deck's
text without comment lines, with the bytes of every file that the deck reads and that is not in
its text (the compiled sequencer), so a changed netlist, corner, seed or sequencer is another key.
A lock per key makes runs that start together wait for the first instead of repeating it.
"""

import contextlib
import fcntl
import hashlib
import json
import math
import os
from pathlib import Path


class MemoError(ValueError):
    pass


def deck_key(deck, files=()):
    """sha256 of the deck's lines that simulate (comments, blank lines and trailing spaces dropped)
    and of the contents of FILES, in order."""
    digest = hashlib.sha256()
    for line in deck.splitlines():
        line = line.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        digest.update(line.encode() + b"\n")
    for name in files:
        path = Path(name)
        if not path.is_file():
            raise MemoError(f"{path}: missing, so no key can be made")
        digest.update(b"\0file\0" + path.read_bytes())
    return digest.hexdigest()


class Memo:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, key, suffix):
        if not key or any(c not in "0123456789abcdef" for c in key):
            raise MemoError(f"not a key: {key!r}")
        return self.folder / f"{key}{suffix}"

    @contextlib.contextmanager
    def held(self, key):
        """Exclusive use of KEY while the block runs."""
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self._path(key, ".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def get(self, key, name):
        """The figure NAME kept under KEY, or None if nothing is kept; a garbled record fails."""
        path = self._path(key, ".json")
        if not path.exists():
            return None
        try:
            record = json.loads(path.read_text())
        except ValueError as exc:
            raise MemoError(f"{path}: not JSON ({exc})") from exc
        if not isinstance(record, dict):
            raise MemoError(f"{path}: not a record of figures")
        if name not in record:
            return None
        value = record[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MemoError(f"{path}: {name} is not a finite number: {value!r}")
        return float(value)

    def put(self, key, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MemoError(f"{name} is not a finite number: {value!r}")
        path = self._path(key, ".json")
        record = json.loads(path.read_text()) if path.exists() else {}
        record[name] = float(value)
        self.folder.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(record, indent=1) + "\n")
        temporary.replace(path)
