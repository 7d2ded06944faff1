import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1_pin": (8, 2),
    "Metal1_text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}


class Layout:
    """A generated cell read back from GDS, with its layers as KLayout regions in um."""

    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise ValueError(f"{path} has no cell {name}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def labels(self):
        index = self.layout.find_layer(*LAYERS["Metal1_text"])
        found = {}
        for shape in self.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_pos.x * self.dbu, shape.text_pos.y * self.dbu)
        return found

    def um(self, box):
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)

    def boxes(self, region):
        return [self.um(p.bbox()) for p in region.each()]
