# ----------------------------------------------------------------------------
# felane/layout/merge.py
# Routed DEF to GDS with the cells' own layouts
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

NEVER_LEF_GEOMETRY = 2


class MergeError(Exception):
    pass


def merge(def_path, lefs, layouts, map_file, top, out):
    for path in [def_path, map_file] + lefs + layouts:
        if not os.path.isfile(path):
            raise MergeError("no file %s" % path)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = 0.001
    config.map_file = os.path.abspath(map_file)
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = NEVER_LEF_GEOMETRY
    config.macro_layout_files = [os.path.abspath(path) for path in layouts]
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(def_path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError("%s gives %d top cells" % (def_path, len(tops)))
    block = tops[0]
    block.name = top

    # every placed cell must come from its layout, never from an empty stand-in
    placed = {layout.cell(instance.cell_index).name for instance in block.each_inst()
              if not layout.cell(instance.cell_index).name.startswith("VIA_")}
    for name in sorted(placed):
        cell = layout.cell(name)
        if cell.is_empty() or cell.bbox().empty():
            raise MergeError("cell %s has no layout in %s" % (name, ", ".join(layouts)))
    layout.write(out)
    return sorted(placed)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge cell layouts into a routed DEF")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first")
    parser.add_argument("--gds", nargs="+", required=True, help="cell layouts")
    parser.add_argument("--map", required=True, help="the kit's LEF/DEF layer map")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        cells = merge(arguments.def_path, arguments.lef, arguments.gds, arguments.map,
                      arguments.top, arguments.out)
    except MergeError as error:
        print("ERROR %s" % error)
        return 1
    print("wrote %s with %s" % (arguments.out, ", ".join(cells)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
