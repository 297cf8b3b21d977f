# ----------------------------------------------------------------------------
# oplog.py    Fails a run whose operating point fell back
# ----------------------------------------------------------------------------
"""Reads an ngspice log and exits non-zero if the operating point was not
found directly, since ngspice then quietly starts from a transient one."""

import os
import sys

FALLBACKS = (
    "transient op started",
    "source stepping failed",
    "gmin stepping failed",
    "no convergence in op",
)


def fallbacks(text):
    text = text.lower()
    return [phrase for phrase in FALLBACKS if phrase in text]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("oplog: no log named and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not os.path.isfile(path):
        print(f"oplog: no log {path}", file=sys.stderr)
        return 2
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "initial transient solution" not in text.lower() and "operating point" not in text.lower():
        print(f"oplog: {path} shows no operating point", file=sys.stderr)
        return 2
    found = fallbacks(text)
    if found:
        print(f"oplog: the operating point fell back ({', '.join(found)})", file=sys.stderr)
        return 3
    print("op_fallback = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
