# the kit's rsil PCell at the unit size Ru (w = 1 um, l = 70 um), written to a GDS for draw.py:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=FILE -r layout/rsil_unit.py
# The PCell takes its parameters as strings, set one at a time.
import pya

out = globals().get("out", "build/gds/rsil_unit.gds")
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("rsil_unit_top")
lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
if lib is None:
    raise SystemExit("rsil_unit.py: library SG13_dev not found (KLAYOUT_PATH?)")
decl = lib.layout().pcell_declaration("rsil")
if decl is None:
    raise SystemExit("rsil_unit.py: no rsil PCell in SG13_dev")
pid = layout.add_pcell_variant(lib, decl.id(), {})
inst = top.insert(pya.CellInstArray(pid, pya.Trans()))
for name, value in (("w", "1u"), ("l", "70u")):
    inst = top.change_pcell_parameter(inst, name, value)
unit = inst.cell
box = unit.dbbox()
if abs(box.height() - 71.06) > 0.01 or abs(box.width() - 1.36) > 0.01:
    raise SystemExit(f"rsil_unit.py: the unit came out {box.width()} x {box.height()} um")
print(f"rsil unit {unit.name}: {box}")
layout.write(out)
