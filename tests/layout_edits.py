# Layout copies for planted test cases

import klayout.db as db


def edited(source, target, cell, edit, name=None):
    """Flatten a copy of a cell, apply one edit with klayout.db and write it, renamed if asked."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(-1, True)
    edit(layout, top)
    if name:
        top.name = name
    layout.write(str(target))
    return target
