# Kit PCell to GDS with its shapes
import sys
import pya

params = dict(item.split("=", 1) for item in spec.split(",")) if spec else {}

# Make the device from the kit's library
layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2") or pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("pcell: no SG13_dev library; is KLAYOUT_PATH set to the kit's klayout folder?")
declaration = library.layout().pcell_declaration(device)
if declaration is None:
    sys.exit("pcell: no PCell " + device)
values = {}
for parameter in declaration.get_parameters():
    values[parameter.name] = params.get(parameter.name, parameter.default)
variant = layout.add_pcell_variant(library, declaration.id(), values)

# Mirror about the y axis when asked, then flatten into one cell
top = layout.create_cell(name)
transform = pya.Trans.M90 if flip == "1" else pya.Trans()
top.insert(pya.CellInstArray(variant, transform))
top.flatten(True)
if top.bbox().empty():
    sys.exit("pcell: " + device + " " + spec + " drew nothing")
layout.write(out)

# List the shapes that placement and wiring use
with open(shapes, "w") as listing:
    box = top.bbox()
    listing.write("bbox %.3f %.3f %.3f %.3f\n" % (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0 or info.layer not in (1, 5, 8, 31, 36, 67, 126):
            continue
        region = pya.Region(top.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            b = polygon.bbox()
            listing.write("%d %.3f %.3f %.3f %.3f\n" % (info.layer, b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001))
print("pcell: %s %s -> %s" % (device, spec, out))
