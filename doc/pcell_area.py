import json
import sys

import pya

# pcell bounding boxes in um^2 for doc/results.py, in the order given

layout = pya.Layout()
layout.technology_name = "sg13g2"
areas = []
for name, params in json.load(open(devices)):  # noqa: F821 (set by -rd)
    cell = layout.create_cell(name, "SG13_dev", params)
    box = cell.dbbox() if cell else None
    if box is None or box.empty() or box.area() <= 0:
        sys.stderr.write(f"the kit has no pcell {name} that draws {params}\n")
        sys.exit(1)
    areas.append(box.area())
json.dump(areas, open(output, "w"))  # noqa: F821 (set by -rd)
