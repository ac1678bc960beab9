import klayout.db as db


def labels(path):
    """Every text of the top cell: name -> [(layer, datatype, x um, y um)]."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(
                    (info.layer, info.datatype, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found
