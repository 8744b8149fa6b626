"""patro_pgood: power-good comparator with its vdd_lo output gate."""

from schgen import Cell

cell = Cell("patro_pgood",
            [("vin", "inout"), ("vss", "inout"), ("vdd_lo", "inout"), ("en", "in"),
             ("pg", "in"), ("vref", "in"), ("icmp", "inout"), ("en_hv", "in"),
             ("enb_hv", "in"), ("rdy", "in"), ("sel", "out"), ("pgood", "out")],
            "patro_pgood: PMOS-input comparator, pgood gated by en on vdd_lo")

# bias from the icmp sink
cell.pmos("MPDIODE", "icmp", "icmp", "vin", "vin", 2, 4, note="takes the 2 uA icmp sink")
cell.pmos("MPOFF", "icmp", "en_hv", "vin", "vin", 0.5, 0.5,
          note="ties the mirror gate to vin in power-down")
cell.pmos("MPTAIL", "tail", "icmp", "vin", "vin", 2, 4, note="1:1, 2 uA tail")

# The tap switches move about 10 fC of gate charge onto pg when sel and selb swing, which
# pulled pg 15 to 35 mV under vref for a few ns while the comparator was still deciding.
# About 310 kOhm in front of the input gate filters that spike. A capacitor on pg would do
# the same but loads the divider near fb and cost 6 deg of loop phase margin. The resistor
# also keeps the input pair's capacitance off the divider.
for index in range(6):
    cell.rppd(f"RPG{index + 1}", "pg" if index == 0 else f"pgr{index}",
              "pgf" if index == 5 else f"pgr{index + 1}", 0.5, 100,
              note="52 kOhm, carries no DC current")

# input pair and mirror load, pg on the output side
cell.pmos("MPIN", "out1", "pgf", "tail", "tail", 20, 5,
          note="100 um2 for offset, moderate inversion at 1 uA")
cell.pmos("MPREF", "mirror", "vref", "tail", "tail", 20, 5, note="matches MPIN")
cell.nmos("MNDIODE", "mirror", "mirror", "vss", "vss", 3, 20,
          note="60 um2, strong inversion so its offset weighs little")
cell.nmos("MNOUT", "out1", "mirror", "vss", "vss", 3, 20, note="matches MNDIODE")

# Gain stage, n2 high when pg is above vref. Its pull-up copies a quarter of the vref-side
# current, so n2 cannot rise at wake-up before stage 1 conducts and out1 has gone high.
cell.nmos("MNCOPY", "pcopy", "mirror", "vss", "vss", 0.75, 20, note="1:4 copy of MNDIODE")
cell.pmos("MPCOPY", "pcopy", "pcopy", "vin", "vin", 1, 4, note="diode for the pull-up")
cell.pmos("MPLOAD", "n2", "pcopy", "vin", "vin", 1, 4, note="1:1, 0.25 uA at balance")
cell.nmos("MNGAIN", "n2", "out1", "vss", "vss", 1, 2,
          note="small gate on out1 for speed, its offset divides by the stage-1 gain")
cell.nmos("MNHOLD", "n2", "rdyb", "vss", "vss", 0.5, 0.6,
          note="holds n2 low in power-down and until rdy")
cell.pmos("MPRDYB", "rdyb", "rdy", "vin", "vin", 1, 0.5, note="minimum logic")
cell.nmos("MNRDYB", "rdyb", "rdy", "vss", "vss", 1, 0.6, note="minimum logic")

# good = n2 and rdy and en_hv, on vin
cell.pmos("MPNAND1", "goodb", "n2", "vin", "vin", 1, 2,
          note="long, to limit crowbar current while n2 crosses")
cell.pmos("MPNAND2", "goodb", "rdy", "vin", "vin", 1, 0.5, note="minimum logic")
cell.pmos("MPNAND3", "goodb", "en_hv", "vin", "vin", 1, 0.5, note="minimum logic")
cell.nmos("MNNAND1", "goodb", "n2", "stack1", "vss", 1, 2, note="long, as MPNAND1")
cell.nmos("MNNAND2", "stack1", "rdy", "stack2", "vss", 1, 0.6, note="minimum logic")
cell.nmos("MNNAND3", "stack2", "en_hv", "vss", "vss", 1, 0.6, note="minimum logic")
cell.pmos("MPGOOD", "sel", "goodb", "vin", "vin", 1, 0.5, note="drives the tap switches")
cell.nmos("MNGOOD", "sel", "goodb", "vss", "vss", 1, 0.6, note="drives the tap switches")

# pgood = good and en, on vdd_lo
cell.pmos("MPLO1", "pgoodb", "sel", "vdd_lo", "vdd_lo", 1, 0.5,
          note="gate up to vin, VGS within the L 0.5 rating")
cell.pmos("MPLO2", "pgoodb", "en", "vdd_lo", "vdd_lo", 1, 0.5, note="minimum logic")
cell.nmos("MNLO1", "pgoodb", "sel", "stacklo", "vss", 2, 0.6,
          note="double width for the 1.08 V supply on ss at -40 C")
cell.nmos("MNLO2", "stacklo", "en", "vss", "vss", 2, 0.6, note="as MNLO1")
cell.pmos("MPPGOOD", "pgood", "pgoodb", "vdd_lo", "vdd_lo", 2, 0.5, note="output drive")
cell.nmos("MNPGOOD", "pgood", "pgoodb", "vss", "vss", 1, 0.6, note="output drive")

# wire loads
cell.wire_load("CWICMP", "icmp", 10, note="icmp route from the bias")
cell.wire_load("CWSEL", "sel", 5, note="sel route to the divider")
cell.wire_load("CWPGOOD", "pgood", 5, note="pgood route to the pin")

if __name__ == "__main__":
    cell.write()
