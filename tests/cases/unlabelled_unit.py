import gdstk


def draw(path):
    """Two MIM units on their Metal5 plates with top-plate metal, and no label."""
    library = gdstk.Library()
    cell = library.new_cell("unlabelled")
    for x in (0.0, 3.44):
        cell.add(gdstk.rectangle((x, 0), (x + 2, 2), layer=36, datatype=0))
        cell.add(gdstk.rectangle((x - 0.6, -0.6), (x + 2.6, 2.6), layer=67, datatype=0))
        cell.add(gdstk.rectangle((x + 0.79, 0.79), (x + 1.21, 1.21), layer=129, datatype=0))
        cell.add(gdstk.rectangle((x + 0.18, 0.18), (x + 1.82, 1.82), layer=126, datatype=0))
    library.write_gds(str(path))
    return path
