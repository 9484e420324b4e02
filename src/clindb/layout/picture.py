from pathlib import Path

PIXELS = 480                       # along the longer side


class PictureError(RuntimeError):
    pass


def render(gds, cell, out, pixels=PIXELS):
    """PNG of one cell with every level of hierarchy shown, the longer side at pixels."""
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    target = layout.cell(cell)
    if target is None:
        raise PictureError(f"{gds} holds no cell {cell}")
    box = target.dbbox()
    if box.empty():
        raise PictureError(f"{cell} in {gds} is empty")
    scale = pixels / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.select_cell(target.cell_index(), 0)
    view.max_hier()
    view.zoom_box(box)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return Path(out), (width, height)
