"""patro_ea: class-AB Miller error amplifier with current-replicating branch."""

from schgen import Cell

cell = Cell("patro_ea",
            [("vin", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
             ("vg", "inout"), ("vcm", "inout"), ("pbias", "in"), ("en_hv", "in"),
             ("enb_hv", "in"), ("rdy", "in")],
            "patro_ea: class-AB Miller error amplifier")

# tail: fixed part plus load sense
cell.pmos("MT", "tail", "pbias", "vin", "vin", 0.8, 8, note="0.5 uA fixed, keeps gm1 low at 0.1 mA")
cell.rppd("RS", "vin", "ms", 1, 3.6, note="1 kOhm, light degeneration, so the tail is about 25 uA at 1 mA")
cell.pmos("MS", "sd", "vg", "ms", "vin", 55.2, 0.5, note="sense, 1/25 of the pass device")
cell.pmos("MSC", "sc", "pbias", "sd", "vin", 24, 2, note="caps the sense near 60 uA, or the pair leaves saturation at 10 mA on ff_hot")
cell.pmos("MSE", "tail", "enb_hv", "sc", "vin", 8, 0.5, note="cuts the sense loop in power-down")

# input pair, inn = fb on the diode side
cell.pmos("M1", "d3", "inn", "tail", "tail", 96, 2, note="weak inversion up to the tail ceiling, so gm1 follows the load")
cell.pmos("M2", "n1", "inp", "tail", "tail", 96, 2, note="matches M1")
cell.pmos("M2B", "n1", "ramp", "tail", "tail", 96, 2, note="soft start, the lower of vref and ramp leads")
cell.nmos("M3", "d3", "d3", "vss", "vss", 32, 6, note="low VGS at 30 uA, keeps M1 saturated with fb at 0.6 V")
cell.nmos("M4", "n1", "d3", "vss", "vss", 32, 6, note="matches M3")

# current-replicating branch and adaptive load
cell.pmos("M1R", "x", "inn", "tail", "tail", 19.2, 2, note="1/5 copy of M1")
cell.nmos("MXD", "x", "x", "sr", "vss", 28.8, 0.6, note="MON at half of this")
cell.nmos("MR", "sr", "vbr", "vss", "vss", 2, 2, note="saturates near 2x the quiescent replica current")
cell.nmos("MON", "vg", "x", "vss", "vss", 14.4, 0.6, note="pull-down, wide for a fast gate edge")

# same branch on the vref side, into the pull-up, so the tail moves both halves alike
cell.pmos("M2R", "xu", "inp", "tail", "tail", 19.2, 2, note="1/5 copy of M2")
cell.pmos("M2RB", "xu", "ramp", "tail", "tail", 19.2, 2, note="soft-start copy of M2R, as M2B is of M2")
cell.nmos("MXU", "xu", "xu", "su", "vss", 28.8, 0.6, note="same as MXD")
cell.nmos("MRU", "su", "vbr", "vss", "vss", 2, 2, note="same as MR")
cell.nmos("MUN", "pu", "xu", "vss", "vss", 14.4, 0.6, note="same device as MON, so up and down replicas cancel")

# triode-edge bias that follows the tail
cell.pmos("MBP", "vbr", "pbias", "vin", "vin", 0.4, 8, note="0.25 uA, half the fixed tail")
cell.rppd("RBS", "vin", "mbs", 1, 7.2, note="2 kOhm, twice RS")
cell.pmos("MBC", "vbr", "pbias", "bc", "vin", 12, 2, note="half of MSC, so MR follows the capped tail")
cell.pmos("MBS", "bc", "vg", "mbs", "vin", 27.6, 0.5, note="half the sense device")
cell.nmos("MB", "vbr", "vbr", "vss", "vss", 5, 2, note="MR at 2/5 of this at the same VGS")

# V1 transconductor: M5 against MQ on a tail that follows the load
# The tail enters the pull-up (M5) and the pull-down (MQ) alike, so vg's
# balance does not depend on it and M5's gm still grows with the load.
cell.pmos("MVP", "vr", "pbias", "vin", "vin", 2, 4, note="one pbias unit, 2.5 uA")
cell.nmos("MVR", "vr", "vr", "vss", "vss", 2, 6, note="balance level of V1, near 1 V")
cell.nmos("M5", "pu", "v1", "t5", "vss", 32, 1, note="weak inversion up to 10 mA, t5 stays above M5T's saturation")
cell.nmos("MQ", "vg", "vr", "t5", "vss", 32, 1, note="matches M5")
cell.pmos("MQP", "q5", "pbias", "vin", "vin", 0.8, 4, note="1 uA fixed, low gm5 damps the light-load ring")
cell.pmos("MQS", "q5", "vg", "vin", "vin", 6.9, 0.5, note="1/200 of the pass, 50 uA more at 10 mA")
cell.nmos("MQN", "q5", "q5", "vss", "vss", 32, 2, note="diode for M5T, 1:1")
cell.nmos("M5T", "t5", "q5", "vss", "vss", 32, 2, note="tail of M5 and MQ")

# pull-up mirror
cell.pmos("M6", "pu", "pu", "vin", "vin", 16, 1, note="wide, keeps pu high enough for M5 and MUN at 10 mA")
cell.pmos("M7", "vg", "pu", "vin", "vin", 16, 1, note="1:1")

# stage 1 joins V1 at rdy
cell.nmos("MSW", "n1", "rdy", "v1", "vss", 1, 0.6, note="series switch, a few kOhm against MOhm")

# V1 hold: follower to M5's operating point until rdy
cell.pmos("MHS", "hs", "rdy", "vin", "vin", 2, 0.5, note="hold branch off after rdy")
cell.pmos("MHP", "hg", "pbias", "hs", "vin", 2, 4, note="one pbias unit, 2.5 uA")
cell.nmos("MFD", "hg", "hg", "hn", "vss", 4, 0.6, note="same as MF, cancels its VGS")
cell.nmos("MHN", "hn", "hn", "vss", "vss", 2, 6, note="same as MVR, so V1 starts at the balance of M5 and MQ")
cell.nmos("MF", "vin", "hg", "hf", "vss", 4, 0.6, note="sources 50 uA into V1 and Cm when low")
cell.nmos("MHN2", "hf", "hn", "vss", "vss", 2, 6, note="2.5 uA sink, so MF sits at MFD's VGS")
cell.nmos("MHG", "v1", "rdyb", "hf", "vss", 2, 0.6, note="switch, passes 50 uA with little drop")
cell.pmos("MIP", "rdyb", "rdy", "vin", "vin", 1, 0.5, note="inverter for two switch gates")
cell.nmos("MIN", "rdyb", "rdy", "vss", "vss", 0.5, 0.6, note="minimum hv length")

# soft-start ramp, 1.25 V/us from rdy
cell.pmos("MRP", "ramp", "pbias", "vin", "vin", 0.8, 4, note="1 uA")
cell.cmim("CR", "ramp", "vss", 23, 23, note="0.8 pF, still rising when the pass first carries the load")
cell.nmos("MRN", "ramp", "rdyb", "inn", "vss", 1, 0.6, note="ramp starts from fb, so the pair starts near balance")

# start-up kick: pulls vg down while the pass carries under about 20 uA
cell.pmos("MKP", "kick", "pbias", "vin", "vin", 2, 4, note="2.5 uA, charges MK's gate in 150 ns")
cell.pmos("MKS", "ks", "vg", "vin", "vin", 6.9, 0.5, note="1/200 of the pass")
cell.nmos("MKN1", "ks", "ks", "vss", "vss", 1, 2, note="diode for MKN2, L 2 to match it")
cell.nmos("MKN2", "kick", "ks", "vss", "vss", 25, 2, note="x25, kick off above 20 uA, well under the 0.1 mA load")
cell.nmos("MKD", "kick", "kick", "vss", "vss", 3, 0.6, note="diode for MK, 1/80 of it")
cell.nmos("MK", "vg", "kick", "vss", "vss", 240, 0.6, ng=12, note="x80, about 200 uA into the pass gate")

# pass gate at vin until rdy
cell.pmos("MHV", "vg", "rdy", "vin", "vin", 20, 0.5, ng=2, note="holds the pass off against the kick until rdy")

# output discharge in power-down
cell.nmos("MPD", "vcm", "enb_hv", "vss", "vss", 0.3, 4,
          note="a few uA, far above 8.5 nA of pass leakage on ff, 105 C")

# compensation
cell.cmim("CM", "vcm", "v1", 63.2, 63.2, note="outer Miller, 6 pF, more slows the last 2% of the wake-up")
cell.cmim("CF", "vcm", "vg", 60.5, 60.5, note="inner Miller, 5.5 pF, damps the vg and vout pair at 0.1 mA and 3 mA")

# wire loads
cell.wire_load("CW1", "v1", 15)
cell.wire_load("CW2", "tail", 10)
cell.wire_load("CW3", "x", 5)

if __name__ == "__main__":
    cell.write()
