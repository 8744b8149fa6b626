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
    cell.pmos("MPB", "nbias", "pbias", "vin", "vin", wp, lp)
    cell.nmos("MNB", "nbias", "nbias", "vss", "vss", wn, ln)
    for index in range(RATIO):
        cell.nmos(f"MNA{index + 1}", "pbias", "nbias", "rsrc", "vss", wn, ln)
    nodes = ["rsrc"] + [f"rmid{index + 1}" for index in range(R_SEGMENTS - 1)] + ["vss"]
    for index in range(R_SEGMENTS):
        cell.rppd(f"R{index + 1}", nodes[index], nodes[index + 1], R_WIDTH, R_LENGTH)

    # comparator tail sink
    cell.nmos("MNC", "icmp", "nbias", "vss", "vss", 0.8 * wn, ln, note="about 2 uA")

    # rdy detector
    # One more unit on the degenerated source sinks I/RATIO once settled and
    # relatively more below the final current. Against a PMOS copy of about
    # 0.3 I, det rises at about 60% of the final bias when the bias moves
    # slowly, and at 80% or more in a wake-up.
    cell.nmos("MND", "det", "nbias", "rsrc", "vss", wn, ln)
    cell.pmos("MPD", "det", "pbias", "vin", "vin", wp, 13)
    cell.nmos("MNDOFF", "det", "enb_hv", "vss", "vss", 0.5, 0.6)

    # start-up
    # While enabled and not yet ready, MPS2 sources about 2 uA into the diode
    # MNXD, and MNS mirrors four times that out of pbias. MNSS takes it over
    # as a copy of the bias current grows, so the pull-down fades out as the
    # bias nears its final value instead of overshooting. Once rdy is high
    # every start-up branch is cut, so start-up draws nothing in operation.
    cell.pmos("MPS1", "start_mid", "enb_hv", "vin", "vin", 0.5, 0.5)
    cell.pmos("MPS2", "start_x", "rdy", "start_mid", "vin", 0.5, 20)
    cell.nmos("MNXD", "start_x", "start_x", "vss", "vss", wn, ln)
    cell.nmos("MNS", "pbias", "start_x", "vss", "vss", 4 * wn, ln, note="start-up pull-down")
    cell.nmos("MNXOFF", "start_x", "start_off", "vss", "vss", 0.5, 0.6)

    # start-up sense: a copy of the bias current into a diode
    cell.pmos("MPKS", "sense_mid", "rdy", "vin", "vin", 1, 0.5)
    cell.pmos("MPK", "sense", "pbias", "sense_mid", "vin", wp, lp)
    cell.nmos("MNKD", "sense", "sense", "vss", "vss", wn, ln)
    cell.nmos("MNSS", "start_x", "sense", "vss", "vss", wn, ln)

    # start-up flag: the same comparison as a logic level, which keeps rdy
    # low in the zero-current state, where det can float high
    cell.pmos("MPF1", "flag_mid", "enb_hv", "vin", "vin", 0.5, 0.5)
    cell.pmos("MPF2", "start_flag", "rdy", "flag_mid", "vin", 0.5, 20)
    cell.nmos("MNF", "start_flag", "sense", "vss", "vss", 1.5 * wn, ln)
    cell.nmos("MNFOFF", "start_flag", "start_off", "vss", "vss", 0.5, 0.6)
    cell.pmos("MPX", "start_n", "start_flag", "vin", "vin", 0.5, 0.5)
    cell.nmos("MNX", "start_n", "start_flag", "vss", "vss", 0.5, 0.6)

    # start_off: high in power-down and once ready
    cell.pmos("MPO1", "start_off", "rdy_n", "vin", "vin", 0.5, 0.5)
    cell.pmos("MPO2", "start_off", "en_hv", "vin", "vin", 0.5, 0.5)
    cell.nmos("MNO1", "start_off", "rdy_n", "off_mid", "vss", 0.5, 0.6)
    cell.nmos("MNO2", "off_mid", "en_hv", "vss", "vss", 0.5, 0.6)

    # power-down
    cell.pmos("MPOFF", "pbias", "en_hv", "vin", "vin", 1, 0.5)
    cell.nmos("MNOFF", "nbias", "enb_hv", "vss", "vss", 1, 0.6)

    # rdy: NAND of det, no start-up and en_hv, then a driver
    cell.pmos("MPR1", "rdy_n", "det", "vin", "vin", 0.5, 0.5)
    cell.pmos("MPR2", "rdy_n", "start_n", "vin", "vin", 1, 0.5)
    cell.pmos("MPR3", "rdy_n", "en_hv", "vin", "vin", 1, 0.5)
    cell.nmos("MNR1", "rdy_n", "det", "rdy_mid1", "vss", 1, 0.6)
    cell.nmos("MNR2", "rdy_mid1", "start_n", "rdy_mid2", "vss", 1.5, 0.6)
    cell.nmos("MNR3", "rdy_mid2", "en_hv", "vss", "vss", 1.5, 0.6)
    cell.pmos("MPR4", "rdy", "rdy_n", "vin", "vin", 6, 0.5)
    cell.nmos("MNR4", "rdy", "rdy_n", "vss", "vss", 3, 0.6)

    # en complement on vdd_lo
    cell.pmos("MPLO", "enb_lo", "en", "vdd_lo", "vdd_lo", 2, 0.5)
    cell.nmos("MNLO", "enb_lo", "en", "vss", "vss", 1, 0.6)

    # cross-coupled level shifter
    # The pull-downs see about 0.23 V of overdrive on ss at -40 C with
    # vdd_lo at 1.08 V, so they are over 30 times the latch PMOS in W/L.
    # MPLA is the stronger side, so the latch comes up disabled with vin.
    cell.pmos("MPLA", "latch_a", "latch_b", "vin", "vin", 1, 2)
    cell.pmos("MPLB", "latch_b", "latch_a", "vin", "vin", 0.5, 2)
    cell.nmos("MNLA", "latch_a", "en", "vss", "vss", 10, 0.6)
    cell.nmos("MNLB", "latch_b", "enb_lo", "vss", "vss", 6, 0.6)
    cell.nmos("MNLF", "latch_b", "lo_bad", "vss", "vss", 1, 0.6, note="reset while vdd_lo is missing")

    # MOS capacitors tie latch_a to vin and latch_b to vss, so that in a fast
    # vin ramp the latch resolves to the disabled state before the PMOS
    # thresholds are reached.
    cell.pmos("MCLA", "vin", "latch_a", "vin", "vin", 2, 4)
    cell.nmos("MCLB", "vss", "latch_b", "vss", "vss", 2, 4)

    # vdd_lo detector
    # The pull-up gate sits on vdd_lo, so it carries about 0.2 uA while
    # vdd_lo is present and several times that once vdd_lo is gone. MPUH adds
    # hysteresis, and the first inverter has a low threshold so that lo_bad
    # is asserted early in a vin ramp.
    cell.pmos("MPU1", "lo_miss", "vdd_lo", "vin", "vin", 0.3, 40)
    cell.nmos("MNU1", "lo_miss", "vdd_lo", "vss", "vss", 1, 1)
    cell.pmos("MPUH", "lo_miss", "lo_ok", "vin", "vin", 0.5, 10)
    cell.pmos("MPU2", "lo_ok", "lo_miss", "vin", "vin", 0.5, 2)
    cell.nmos("MNU2", "lo_ok", "lo_miss", "vss", "vss", 1, 0.6)
    cell.pmos("MPU3", "lo_bad", "lo_ok", "vin", "vin", 1, 0.5)
    cell.nmos("MNU3", "lo_bad", "lo_ok", "vss", "vss", 0.5, 0.6)

    # en_hv = NOR(latch_a, lo_bad)
    cell.pmos("MPE1", "en_mid", "lo_bad", "vin", "vin", 8, 0.5)
    cell.pmos("MPE2", "en_hv", "latch_a", "en_mid", "vin", 8, 0.5)
    cell.nmos("MNE1", "en_hv", "latch_a", "vss", "vss", 2, 0.6)
    cell.nmos("MNE2", "en_hv", "lo_bad", "vss", "vss", 2, 0.6)

    # enb_hv = NAND(latch_b, lo_ok)
    cell.pmos("MPB1", "enb_hv", "latch_b", "vin", "vin", 4, 0.5)
    cell.pmos("MPB2", "enb_hv", "lo_ok", "vin", "vin", 4, 0.5)
    cell.nmos("MNB1", "enb_hv", "latch_b", "enb_mid", "vss", 4, 0.6)
    cell.nmos("MNB2", "enb_mid", "lo_ok", "vss", "vss", 4, 0.6)

    # wire loads
    for net in ("en_hv", "enb_hv", "rdy", "pbias", "icmp"):
        cell.wire_load(f"C{net.upper()}", net, 20)
    return cell


if __name__ == "__main__":
    build().write()
