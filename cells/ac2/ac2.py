"""pc_ac2: asymmetric C-element, plus input A and common input B.

    Q rises when A and B are both high and falls when B falls; A falling
    alone never moves Q:  Q = A.B + Q.B  (the Verilog model ac2.v).

No weak keeper: the state node X (= !Q) is driven by a full complementary
gate of A, B and the fed-back Q, so no transistor ever fights another and
no charge is lost to contention (schematic: ac2.cdl):

    X falls when  B.(A + Q)   NMOS: B from X to n, A and Q in parallel from n to VSS
    X rises when  !B + !A.!Q  PMOS: B from VDD to X, A and Q in series from X to VDD

and an inverter drives Q from X.  Every transistor is the narrowest the kit
allows: that gave the least energy per handshake of the orders and sizes we
simulated, and it still switches within the step at mos_ss, 125 C.

One diffusion strip per half; the NMOS strip breaks once, where A's VSS
side meets B's n side (the two Q/A devices share n and VSS, so n appears
twice and joins over Metal1).  Columns, left to right:

    NMOS:  Q | I | VSS | Qg | n  | A | VSS ][ n | B | X
    PMOS:  Q | I | VDD | Qg | .  | A | X ........ | B | VDD

The strips are Act_a wide under every gate and widen to hold a contact
Gat_d from the gate ("dogbone").  Metal1 runs on three tracks: in the band between the strips
the node n and the Q feedback wire share the low track and X takes the high
one; above the PMOS the A and B pins sit on their own pads.
"""
import math

from practicecell import kit, tcl

CELL = "pc_ac2"
PINS = {"A": "input", "B": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}


def layout() -> str:
    r, row = kit.rules(), kit.row()
    s = tcl.Script(CELL)
    w = r.Act_a                                  # every transistor's width
    pad = r.Cnt_a + 2 * r.Cnt_c                  # diffusion height around a contact
    gc = tcl.snap(r.Gat_a / 2 + r.Gat_d + pad / 2)   # gate centre to contact centre
    brk = tcl.snap(2 * tcl.diff_end() + r.Act_b)     # contact to contact across a break
    end = r.Cnt_a / 2 + r.M1_c1                  # Metal1 beyond a cut's centre at an endcap
    h = r.M1_a / 2
    jog = tcl.snap(r.M1_b + h + end - gc)        # a pad off its gate clears the next column's Metal1
    min_bar = math.ceil(r.M1_d / r.M1_a / tcl.GRID) * tcl.GRID   # shortest M1_a bar of M1_d area

    # Column centres (contacts at the node columns, poly at the gates), named
    # as in the picture above; vss2 is VSS in the NMOS and X in the PMOS,
    # n2 the second n contact, X the NMOS X contact under a VDD one.
    names = ["Q", "I", "rail", "Qg", "n", "A", "vss2"]
    x = {"Q": tcl.snap(r.Act_b / 2 + tcl.diff_end())}
    for prev, name in zip(names, names[1:]):
        x[name] = tcl.snap(x[prev] + gc)
    x["n2"] = tcl.snap(x["vss2"] + brk)
    x["B"] = tcl.snap(x["n2"] + gc)
    x["X"] = tcl.snap(x["B"] + gc)
    width = tcl.sites_for(x["X"] + tcl.diff_end() + r.Act_b / 2)
    tcl.row_frame(s, width)

    # Heights: the NMOS strip as low as the tap row's pSD and the VSS rail
    # allow; two Metal1 tracks in the band; the PMOS strip where NWell
    # encloses its contacts by NW_c; one pin track above it.
    y_n = tcl.snap(max(row.psd_top + r.pSD_j + w / 2, row.rail_half + r.M1_b + end))
    t_low = tcl.snap(max(y_n + end + r.M1_b + h,                  # clear of the NMOS contacts' Metal1
                         y_n + pad / 2 + r.Cnt_e + r.Cnt_a / 2))  # a poly cut clear of Activ
    # (the inverter's pad on t_x and the feedback pad on t_low sit on
    # neighbouring gates: their poly keeps Gat_b apart in height)
    t_x = tcl.snap(t_low + max(r.M1_a + r.M1_b, r.Cnt_a + 2 * r.Cnt_d + r.Gat_b))
    y_p = tcl.snap(max(row.psd_pmos_bottom + r.pSD_i + w / 2, row.nwell_bottom + r.NW_c + pad / 2,
                       t_x + h + r.M1_b + end))
    t_pin = tcl.snap(y_p + end + r.M1_b + h)

    # Diffusion: a narrow strip with a pad at each contact.
    def strip(layer, y, x1, x2, contacts):
        s.paint(layer, x1 - tcl.diff_end(), y - w / 2, x2 + tcl.diff_end(), y + w / 2)
        for cx in contacts:
            s.paint(layer, cx - pad / 2, y - pad / 2, cx + pad / 2, y + pad / 2)
            tcl.contact(s, layer[0] + "dc", cx, y)

    strip("ndiff", y_n, x["Q"], x["vss2"], [x[k] for k in ("Q", "rail", "n", "vss2")])
    strip("ndiff", y_n, x["n2"], x["X"], [x["n2"], x["X"]])
    strip("pdiff", y_p, x["Q"], x["X"], [x[k] for k in ("Q", "rail", "vss2", "X")])

    # Gates through both strips; A and B reach up to their pin pads.
    g_lo, g_hi = y_n - w / 2 - r.Gat_c, y_p + w / 2 + r.Gat_c
    for name in ("I", "Qg", "A", "B"):
        top = t_pin if name in ("A", "B") else g_hi
        s.paint("poly", x[name] - r.Gat_a / 2, g_lo, x[name] + r.Gat_a / 2, top)

    def gate_pad(name, dx, y):
        """A poly contact dx off gate `name` at height y, joined to the gate."""
        return tcl.gate_contact(s, x[name], x[name] + dx, y)

    # Rails: VSS down from the NMOS contacts, VDD up from the PMOS ones.
    for name in ("rail", "vss2"):
        tcl.vwire(s, x[name], 0, y_n + end)
    for name in ("rail", "X"):
        tcl.vwire(s, x[name], y_p - end, row.height)

    # n: both NMOS contacts up to the low track.
    for name in ("n", "n2"):
        tcl.vwire(s, x[name], y_n - end, t_low + h)
    tcl.wire(s, x["n"] - h, t_low - h, x["n2"] + h, t_low + h)

    # Q back to the feedback gate on the low track, left of n.
    qg = gate_pad("Qg", -jog, t_low)
    tcl.wire(s, x["Q"], t_low - h, qg + end, t_low + h)

    # X: NMOS contact and PMOS contact to the high track, on to the inverter gate.
    tcl.vwire(s, x["X"], y_n - end, t_x + h)
    tcl.vwire(s, x["vss2"], t_x - h, y_p + end)
    xi = gate_pad("I", jog, t_x)
    tcl.wire(s, xi - end, t_x - h, x["X"] + h, t_x + h)

    # Pins.  A and B: pads above the PMOS strip, each on a Metal1 bar just
    # long enough for the M1_d area (a longer one only adds capacitance).
    ax = gate_pad("A", 0, t_pin)
    bx = gate_pad("B", -jog, t_pin)
    s.pin("A", ax + end - min_bar, t_pin - h, ax + end, t_pin + h, "input")
    s.pin("B", bx + end - min_bar, t_pin - h, bx + end, t_pin + h, "input")
    s.pin("Q", x["Q"] - h, y_n - end, x["Q"] + h, y_p + end, "output")
    return s.text()
