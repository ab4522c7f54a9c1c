import os

import klayout.db as db


class GdsError(Exception):
    pass


def read_cell(path, cell_name):
    """The layout of a GDS file and its named cell, or its one top cell."""
    if not os.path.isfile(path):
        raise GdsError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0].strip()
        raise GdsError(f"cannot read {path} ({reason})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GdsError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise GdsError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GdsError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


class Connectivity:
    """The LayoutToNetlist of one flat cell, with its drawn layers read as regions."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)

    def polygons(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.layout.begin_shapes(self.cell, index))

    def register(self, region, name):
        self.l2n.register(region, name)
        return region
