"""patro_pass: common-source hv PMOS pass device."""

from schgen import Cell

cell = Cell("patro_pass", [("vin", "inout"), ("vg", "in"), ("vout", "inout")],
            "patro_pass: hv PMOS pass device")

cell.pmos("MP", "vout", "vg", "vin", "vin", 1380, 0.5, ng=140,
          note="gate swing about 0.35 V from 1 to 10 mA at tt; L 0.5 for VGS 3.3 V")

# gate and output metal
cell.wire_load("CWG", "vg", 240, ground="vin", note="gate bus along 140 fingers")
cell.wire_load("CWO", "vout", 160, ground="vin", note="wide vout strap")

if __name__ == "__main__":
    cell.write()
