"""Constant-gm bias, start-up, rdy detector and enable level shifter of PATRO."""

from schgen import Cell

PORTS = [
    ("vin", "inout"), ("vss", "inout"), ("vdd_lo", "inout"), ("en", "in"),
    ("en_hv", "out"), ("enb_hv", "out"), ("rdy", "out"), ("pbias", "out"), ("icmp", "out"),
]

# beta multiplier
PMOS_UNIT = (2, 4)          # w, l of the pbias reference, copied by the error amplifier
NMOS_UNIT = (1, 2)
RATIO = 4                   # source-degenerated side over diode side
R_SEGMENTS = 4
R_WIDTH = 1
R_LENGTH = 42               # per segment


def build():
    cell = Cell("patro_bias", PORTS, "patro_bias: constant-gm bias, start-up, rdy and enable level shifter")
    wp, lp = PMOS_UNIT
    wn, ln = NMOS_UNIT

    # beta multiplier
    cell.pmos("MPA", "pbias", "pbias", "vin", "vin", wp, lp, note="pbias reference unit")
    cell.pmos("MPB", "nbias", "pbias", "vin", "vin", wp, lp, note="1:1 with MPA, 2.5 uA into MNB")
    cell.nmos("MNB", "nbias", "nbias", "vss", "vss", wn, ln, note="NMOS unit diode, 2.5 uA")
    for index in range(RATIO):
        cell.nmos(f"MNA{index + 1}", "pbias", "nbias", "rsrc", "vss", wn, ln,
                  note="one of four units, 4:1 against MNB, 0.64 uA each")
    nodes = ["rsrc"] + [f"rmid{index + 1}" for index in range(R_SEGMENTS - 1)] + ["vss"]
    for index in range(R_SEGMENTS):
        cell.rppd(f"R{index + 1}", nodes[index], nodes[index + 1], R_WIDTH, R_LENGTH,
                  note="10.9 kOhm each, 43.6 kOhm sets the 2.5 uA")

    # comparator tail sink
    cell.nmos("MNC", "icmp", "nbias", "vss", "vss", 0.8 * wn, ln, note="about 2 uA")

    # rdy detector
    # One more unit on the degenerated source sinks I/RATIO once settled and
    # relatively more below the final current. Against a PMOS copy of about
    # 0.3 I, det rises at about 60% of the final bias when the bias moves
    # slowly, and at 80% or more in a wake-up.
    cell.nmos("MND", "det", "nbias", "rsrc", "vss", wn, ln,
              note="one more MNA unit, I/4 once settled")
    cell.pmos("MPD", "det", "pbias", "vin", "vin", wp, 13,
              note="L 13 for about 0.3 of the pbias unit")
    cell.nmos("MNDOFF", "det", "enb_hv", "vss", "vss", 0.5, 0.6,
              note="holds det low in power-down, logic size")

    # start-up
    # While enabled and not yet ready, MPS2 sources about 2 uA into the diode
    # MNXD, and MNS mirrors four times that out of pbias. MNSS takes it over
    # as a copy of the bias current grows, so the pull-down fades out as the
    # bias nears its final value instead of overshooting. Once rdy is high
    # every start-up branch is cut, so start-up draws nothing in operation.
    cell.pmos("MPS1", "start_mid", "enb_hv", "vin", "vin", 0.5, 0.5,
              note="enable switch, minimum hv length")
    cell.pmos("MPS2", "start_x", "rdy", "start_mid", "vin", 0.5, 20,
              note="L 20 sets about 1.8 uA into MNXD")
    cell.nmos("MNXD", "start_x", "start_x", "vss", "vss", wn, ln,
              note="NMOS unit diode, takes MPS2's 1.8 uA")
    cell.nmos("MNS", "pbias", "start_x", "vss", "vss", 4 * wn, ln, note="start-up pull-down")
    cell.nmos("MNXOFF", "start_x", "start_off", "vss", "vss", 0.5, 0.6,
              note="clamps start_x once ready, logic size")

    # start-up sense: a copy of the bias current into a diode
    cell.pmos("MPKS", "sense_mid", "rdy", "vin", "vin", 1, 0.5,
              note="wide switch, keeps the sense copy near 1:1")
    cell.pmos("MPK", "sense", "pbias", "sense_mid", "vin", wp, lp,
              note="copy of the pbias unit, 2.5 uA")
    cell.nmos("MNKD", "sense", "sense", "vss", "vss", wn, ln,
              note="NMOS unit diode for the sense copy")
    cell.nmos("MNSS", "start_x", "sense", "vss", "vss", wn, ln,
              note="1:1 of MNKD, MNS under 10% above 65% bias")

    # start-up flag: the same comparison as a logic level, which keeps rdy
    # low in the zero-current state, where det can float high
    cell.pmos("MPF1", "flag_mid", "enb_hv", "vin", "vin", 0.5, 0.5, note="enable switch, as MPS1")
    cell.pmos("MPF2", "start_flag", "rdy", "flag_mid", "vin", 0.5, 20,
              note="same 1.8 uA as MPS2, flag reference")
    cell.nmos("MNF", "start_flag", "sense", "vss", "vss", 1.5 * wn, ln,
              note="x1.5 of MNKD, flag trips near 48% bias")
    cell.nmos("MNFOFF", "start_flag", "start_off", "vss", "vss", 0.5, 0.6,
              note="clamps start_flag once ready, logic size")
    cell.pmos("MPX", "start_n", "start_flag", "vin", "vin", 0.5, 0.5,
              note="minimum hv length, logic only")
    cell.nmos("MNX", "start_n", "start_flag", "vss", "vss", 0.5, 0.6,
              note="minimum hv length, logic only")

    # start_off: high in power-down and once ready
    cell.pmos("MPO1", "start_off", "rdy_n", "vin", "vin", 0.5, 0.5,
              note="minimum hv length, logic only")
    cell.pmos("MPO2", "start_off", "en_hv", "vin", "vin", 0.5, 0.5,
              note="minimum hv length, logic only")
    cell.nmos("MNO1", "start_off", "rdy_n", "off_mid", "vss", 0.5, 0.6,
              note="minimum hv length, logic only")
    cell.nmos("MNO2", "off_mid", "en_hv", "vss", "vss", 0.5, 0.6,
              note="minimum hv length, logic only")

    # power-down
    cell.pmos("MPOFF", "pbias", "en_hv", "vin", "vin", 1, 0.5,
              note="ties pbias to vin in power-down")
    cell.nmos("MNOFF", "nbias", "enb_hv", "vss", "vss", 1, 0.6,
              note="holds nbias at vss in power-down")

    # rdy: NAND of det, no start-up and en_hv, then a driver
    cell.pmos("MPR1", "rdy_n", "det", "vin", "vin", 0.5, 0.5,
              note="narrow, det threshold 1.18 V at tt")
    cell.pmos("MPR2", "rdy_n", "start_n", "vin", "vin", 1, 0.5,
              note="minimum hv length, logic only")
    cell.pmos("MPR3", "rdy_n", "en_hv", "vin", "vin", 1, 0.5, note="minimum hv length, logic only")
    cell.nmos("MNR1", "rdy_n", "det", "rdy_mid1", "vss", 1, 0.6,
              note="minimum hv length, logic only")
    cell.nmos("MNR2", "rdy_mid1", "start_n", "rdy_mid2", "vss", 1.5, 0.6,
              note="wider in the three-high stack")
    cell.nmos("MNR3", "rdy_mid2", "en_hv", "vss", "vss", 1.5, 0.6,
              note="wider in the three-high stack")
    cell.pmos("MPR4", "rdy", "rdy_n", "vin", "vin", 6, 0.5,
              note="rdy driver, rdy reaches every block")
    cell.nmos("MNR4", "rdy", "rdy_n", "vss", "vss", 3, 0.6, note="rdy driver, half of MPR4")

    # en complement on vdd_lo
    cell.pmos("MPLO", "enb_lo", "en", "vdd_lo", "vdd_lo", 2, 0.5,
              note="twice MNLO for the weaker PMOS, on vdd_lo")
    cell.nmos("MNLO", "enb_lo", "en", "vss", "vss", 1, 0.6,
              note="minimum hv length, logic on vdd_lo")

    # cross-coupled level shifter
    # The pull-downs see about 0.23 V of overdrive on ss at -40 C with
    # vdd_lo at 1.08 V, so they are over 30 times the latch PMOS in W/L.
    # MPLA is the stronger side, so the latch comes up disabled with vin.
    cell.pmos("MPLA", "latch_a", "latch_b", "vin", "vin", 1, 2,
              note="stronger latch side, powers up disabled")
    cell.pmos("MPLB", "latch_b", "latch_a", "vin", "vin", 0.5, 2,
              note="weak latch side, half of MPLA")
    cell.nmos("MNLA", "latch_a", "en", "vss", "vss", 10, 0.6,
              note="33x MPLA in W/L, switches at vdd_lo 1.08 V")
    cell.nmos("MNLB", "latch_b", "enb_lo", "vss", "vss", 6, 0.6, note="40x MPLB in W/L, as MNLA")
    cell.nmos("MNLF", "latch_b", "lo_bad", "vss", "vss", 1, 0.6, note="reset while vdd_lo is missing")

    # MOS capacitors tie latch_a to vin and latch_b to vss, so that in a fast
    # vin ramp the latch resolves to the disabled state before the PMOS
    # thresholds are reached.
    cell.pmos("MCLA", "vin", "latch_a", "vin", "vin", 2, 4,
              note="8 um2 gate, latch_a follows a fast vin ramp")
    cell.nmos("MCLB", "vss", "latch_b", "vss", "vss", 2, 4,
              note="8 um2 gate, holds latch_b low in a vin ramp")

    # vdd_lo detector
    # The pull-up gate sits on vdd_lo, so it carries about 0.2 uA while
    # vdd_lo is present and several times that once vdd_lo is gone. MPUH adds
    # hysteresis, and the first inverter has a low threshold so that lo_bad
    # is asserted early in a vin ramp.
    cell.pmos("MPU1", "lo_miss", "vdd_lo", "vin", "vin", 0.3, 40,
              note="weak pull-up, 0.16 uA with vdd_lo present")
    cell.nmos("MNU1", "lo_miss", "vdd_lo", "vss", "vss", 1, 1,
              note="wins over MPU1 at about 0.84 V of vdd_lo")
    cell.pmos("MPUH", "lo_miss", "lo_ok", "vin", "vin", 0.5, 10,
              note="hysteresis, about 0.2 V on vdd_lo")
    cell.pmos("MPU2", "lo_ok", "lo_miss", "vin", "vin", 0.5, 2,
              note="long, inverter threshold 0.87 V at tt")
    cell.nmos("MNU2", "lo_ok", "lo_miss", "vss", "vss", 1, 0.6,
              note="strong against MPU2 for the low threshold")
    cell.pmos("MPU3", "lo_bad", "lo_ok", "vin", "vin", 1, 0.5, note="minimum hv length, logic only")
    cell.nmos("MNU3", "lo_bad", "lo_ok", "vss", "vss", 0.5, 0.6,
              note="minimum hv length, logic only")

    # en_hv = NOR(latch_a, lo_bad)
    cell.pmos("MPE1", "en_mid", "lo_bad", "vin", "vin", 8, 0.5,
              note="series pair, en_hv drives every block")
    cell.pmos("MPE2", "en_hv", "latch_a", "en_mid", "vin", 8, 0.5,
              note="series pair, en_hv drives every block")
    cell.nmos("MNE1", "en_hv", "latch_a", "vss", "vss", 2, 0.6,
              note="NOR pull-down, minimum hv length")
    cell.nmos("MNE2", "en_hv", "lo_bad", "vss", "vss", 2, 0.6,
              note="NOR pull-down, minimum hv length")

    # enb_hv = NAND(latch_b, lo_ok)
    cell.pmos("MPB1", "enb_hv", "latch_b", "vin", "vin", 4, 0.5,
              note="NAND pull-up, enb_hv drives every block")
    cell.pmos("MPB2", "enb_hv", "lo_ok", "vin", "vin", 4, 0.5,
              note="NAND pull-up, enb_hv drives every block")
    cell.nmos("MNB1", "enb_hv", "latch_b", "enb_mid", "vss", 4, 0.6,
              note="series pair, as wide as MPB1")
    cell.nmos("MNB2", "enb_mid", "lo_ok", "vss", "vss", 4, 0.6, note="series pair, as wide as MPB1")

    # wire loads
    for net in ("en_hv", "enb_hv", "rdy", "pbias", "icmp"):
        cell.wire_load(f"C{net.upper()}", net, 20)
    return cell


if __name__ == "__main__":
    build().write()
