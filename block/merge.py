import argparse
import sys
from pathlib import Path

import klayout.db as db

NEVER_LEF_GEOMETRY = 2
VIA_PREFIX = "VIA_"


class MergeError(Exception):
    pass


def read_block(def_path, lef_paths, gds_paths, map_path):
    for path in [def_path, map_path, *lef_paths, *gds_paths]:
        if not Path(path).is_file():
            raise MergeError(f"no file {path}")

    # The abstracts give pins and sizes only. Every placed cell must come from
    # its own GDS, so LEF geometry is refused and a cell that no GDS supplies
    # stays a ghost cell, which check_cells refuses.
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(Path(map_path).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = NEVER_LEF_GEOMETRY
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_paths]
    config.via_cellname_prefix = VIA_PREFIX
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise MergeError(f"cannot read {def_path}: {error}") from error
    return layout


def top_cell(layout, def_path):
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise MergeError(f"{def_path} gave {len(tops)} top cells")
    return layout.cell(tops[0])


def flatten_vias(layout, top):
    vias = set()
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith(VIA_PREFIX):
            vias.add(instance.cell_index)
            instance.flatten()
    layout.delete_cells(sorted(vias))


def check_cells(layout, top, cell_names):
    used = {layout.cell(index).name for index in top.called_cells()}
    ghosts = sorted(layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell())
    if ghosts:
        raise MergeError(f"no GDS holds {', '.join(ghosts)}")
    strangers = sorted(used - cell_names)
    if strangers:
        raise MergeError(f"the block places cells that are not row cells: {', '.join(strangers)}")
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream a routed DEF to GDS with the cells' own layouts.")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the site and the cells")
    parser.add_argument("--gds", nargs="+", required=True, help="one GDS file for each cell")
    parser.add_argument("--map", required=True, help="the kit's layer map")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        cell_names = {Path(path).stem for path in args.gds}
        layout = read_block(args.def_path, args.lef, args.gds, args.map)
        top = top_cell(layout, args.def_path)
        flatten_vias(layout, top)
        used = check_cells(layout, top, cell_names)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out))
    except (MergeError, OSError, RuntimeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: {out} holds {top.name} with {', '.join(sorted(used))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
