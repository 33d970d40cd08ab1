"""Write the GDS of a routed block from its DEF, with the cells' own GDS in place of their LEF views."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"


class StreamError(Exception):
    pass


def read_def(def_path, lef_paths, layer_map=LAYER_MAP):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.produce_pin_names = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def replace_cells(layout, gds_dir, cells):
    """Swap each abstract cell for the cell of its own GDS, subcells included."""
    for name in cells:
        target = layout.cell(name)
        if target is None:
            continue
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"missing {path}")
        source = db.Layout()
        source.read(str(path))
        drawn = source.cell(name)
        if drawn is None:
            raise StreamError(f"{path} holds no cell {name}")
        target.clear()
        target.copy_tree(drawn)


def macros(lef_paths):
    names = set()
    for path in lef_paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == "MACRO":
                names.add(words[1])
    return names


def stream(def_path, lef_paths, gds_dir, out, top):
    layout = read_def(def_path, lef_paths)
    top_cell = layout.cell(top)
    if top_cell is None:
        raise StreamError(f"{def_path} gives no top cell {top}")
    children = {layout.cell(index).name for index in top_cell.each_child_cell()}
    used = children & macros(lef_paths)
    if not used:
        raise StreamError(f"{def_path} places none of the LEF macros")
    replace_cells(layout, gds_dir, sorted(used))
    layout.write(str(out))
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path")
    parser.add_argument("out")
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--top", default="addround4")
    args = parser.parse_args(argv)
    try:
        used = stream(args.def_path, args.lef, args.gds_dir, args.out, args.top)
    except (StreamError, RuntimeError, OSError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} with {', '.join(sorted(used))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
