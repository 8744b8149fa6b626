"""patro_pass: common-source hv PMOS pass device."""

from schgen import Cell

cell = Cell("patro_pass", [("vin", "inout"), ("vg", "in"), ("vout", "inout")],
            "patro_pass: hv PMOS pass device")

cell.pmos("MP", "vout", "vg", "vin", "vin", 345, 0.5, ng=35,
          note="10 mA at vg 1.06 V on ss, 2.7 V, -40 C; L 0.5 for VGS 3.3 V")

# gate and output metal
cell.wire_load("CWG", "vg", 60, ground="vin", note="gate bus along 35 fingers")
cell.wire_load("CWO", "vout", 80, ground="vin", note="wide vout strap")

if __name__ == "__main__":
    cell.write()
