# ----------------------------------------------------------------------------
# gds_top.py    GDS loading and exit codes of the rule scripts
# ----------------------------------------------------------------------------

import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print(f"{os.path.basename(sys.argv[0])}: the klayout module is missing, "
          "run with $PYTHON_EXE (/opt/eda/bin/python3)", file=sys.stderr)
    sys.exit(2)

CLEAN     = 0
VIOLATION = 1
FAILURE   = 2


class InputError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise InputError(f"{path}: cannot read ({exc})") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, name the one to check")
        top = layout.cell(tops[0])

    if top.bbox().empty():
        raise InputError(f"{path}: top cell {top.name} is empty")
    return layout, top


def shapes(top, layer):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def run(name, check):
    parser = argparse.ArgumentParser(description=f"{name} check of one GDS cell")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", nargs="?", help="cell to check, by default the only top cell")
    args = parser.parse_args()

    # Exit status 1 means a violation, so a crash must end with 2 instead
    try:
        # The layout is held here, as a cell alone does not keep it alive
        layout, top = load_top(args.gds, args.top)
        count, worst = check(top)
    except InputError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(FAILURE)
    except Exception as exc:  # noqa: BLE001
        print(f"{name}: check failed ({exc!r})", file=sys.stderr)
        sys.exit(FAILURE)

    print(f"{name}: {count} violations" + (f", {worst}" if count else ""))
    sys.exit(VIOLATION if count else CLEAN)
