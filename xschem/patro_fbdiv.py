"""patro_fbdiv: 80-unit rppd feedback divider with the power-good taps."""

from schgen import Cell

UNITS = 80
FB_TAP = 40
RISE_TAP = 43
FALL_TAP = 44


def node(k):
    if k == 0:
        return "bottom"
    if k == FB_TAP:
        return "fb"
    if k == UNITS:
        return "vout"
    return f"tap{k}"


cell = Cell("patro_fbdiv",
            [("vout", "inout"), ("vss", "inout"), ("fb", "out"), ("pg", "out"),
             ("sel", "in"), ("en_hv", "in")],
            "patro_fbdiv: rppd divider, fb at 40/80, pg at 43 or 44/80")

# resistor string
for k in range(1, UNITS + 1):
    cell.rppd(f"R{k}", node(k), node(k - 1), 1.0, 5.5,
              note="1.49 kOhm unit, 80 make 120 kOhm and 10 uA at 1.2 V")

# power-down cut-off
cell.nmos("MCUT", "bottom", "en_hv", "vss", "vss", 40, 0.6, ng=8,
          note="43 Ohm on ss at 2.7 V, -40 C, limit 100 Ohm")

# tap select, sel high moves pg up one unit
cell.nmos("MT43", node(RISE_TAP), "selb", "pg", "vss", 1, 0.6,
          note="no DC current, only charges the comparator gate")
cell.nmos("MT44", node(FALL_TAP), "sel", "pg", "vss", 1, 0.6,
          note="same as MT43")

# The inverter runs from en_hv, so selb collapses in power-down and both taps open. It has
# short gates because a long weak pair let the sel edge couple selb 0.2 V past en_hv and
# 0.1 V below vss. It only charges one switch gate, so en_hv sees a few fC.
cell.pmos("MPSEL", "selb", "sel", "en_hv", "en_hv", 0.5, 0.5, note="minimum logic")
cell.nmos("MNSEL", "selb", "sel", "vss", "vss", 0.5, 0.6, note="minimum logic")

# speed-up capacitor: fb follows most of a fast output step, not half
cell.cmim("CFB", "vout", "fb", 36.5, 36.5, note="2 pF across the upper half, more costs margin at 1 to 3 mA")

# wire loads
cell.wire_load("CWFB", "fb", 5, note="fb route to the error amplifier")
cell.wire_load("CWPG", "pg", 5, note="pg route to the comparator")

if __name__ == "__main__":
    cell.write()
