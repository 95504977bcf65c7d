"""pc_c2rn: two-input Muller C-element with active-low reset RN.

    RN low forces Q low whatever A and B; with RN high, Q goes high when A
    and B are both high, low when both are low, and holds while they differ:
    Q = RN.(A.B + Q.(A + B))  (the Verilog model c2rn.v).

No weak keeper, so nothing fights the reset or the inputs: the state node
X (= !Q) is driven by a full complementary gate of A, B and the fed-back Q
(the majority of A, B, Q), and reset is one more transistor on each side
(schematic: c2rn.cdl):

    X falls when  RN.(A.(B + Q) + B.Q)    NMOS RN from VSS to r, then
                                          A over (B || Q), and B' over Q', from r to X
    X rises when  !RN + the same of !A, !B, !Q   PMOS RN from VDD to X, in parallel

and an inverter drives Q from X.  RN in series at the VSS end of the NMOS
network cuts every path that could hold X low, so reset costs one charge of
X and Q and no crowbar current, and the node r it leaves is at VSS in normal
operation (it is never charged).  Every transistor is Act_a wide: the least
energy per handshake among the arrangements we simulated, still switching
within the step at mos_ss, 125 C.

Columns, left to right (the PMOS strip breaks once, X | VDD):

    NMOS:  Q | I | VSS | RN | r ........ | Q' | . | B' | X | A | nm | B | r   | Q | nm
    PMOS:  Q | I | VDD | RN | X ][ VDD   | Q' | . | B' | X | A | pm | B | VDD | Q | pm

Metal1 runs on six tracks: below the NMOS strip r and the Q feedback to
the Q gates; in the band Q and nm, then X and the A pin, then pm; above the
PMOS strip the RN pin and the B pin joining the two B gates.
"""
import math

from practicecell import kit, tcl

CELL = "pc_c2rn"
PINS = {"A": "input", "B": "input", "RN": "input", "Q": "output",
        "VDD": "inout", "VSS": "inout"}


def layout() -> str:
    r, row = kit.rules(), kit.row()
    s = tcl.Script(CELL)
    w = r.Act_a                                  # every transistor's width
    pad = r.Cnt_a + 2 * r.Cnt_c                  # diffusion height around a contact
    gc = tcl.snap(r.Gat_a / 2 + r.Gat_d + pad / 2)   # gate centre to contact centre
    gg = tcl.snap(r.Gat_a + r.Gat_b)             # gate to gate over an uncontacted node
    brk = tcl.snap(2 * tcl.diff_end() + r.Act_b)     # contact to contact across a break
    end = r.Cnt_a / 2 + r.M1_c1                  # Metal1 beyond a cut's centre at an endcap
    h = r.M1_a / 2
    pitch = r.M1_a + r.M1_b                      # Metal1 track pitch
    jog = tcl.snap(r.M1_b + h + end - gc)        # a pad off its gate clears the next column's Metal1
    min_bar = math.ceil(r.M1_d / r.M1_a / tcl.GRID) * tcl.GRID   # shortest M1_a bar of M1_d area

    # Column centres, named as in the picture above: gates by their input
    # (Q2, B2 the second Q and B gates, Qg the last Q gate), node columns by
    # what they join: xl X left of the break (PMOS only), vr VDD right of it
    # (and r in the NMOS), X, m1 and m2 the nm/pm columns, r2 r and VDD.
    x = {"Q": tcl.snap(r.Act_b / 2 + tcl.diff_end())}
    order = [("I", gc), ("rail", gc), ("RN", gc), ("xl", gc), ("vr", brk), ("Q2", gc),
             ("B2", gg), ("X", gc), ("A", gc), ("m1", gc), ("B", gc), ("r2", gc),
             ("Qg", gc), ("m2", gc)]
    prev = "Q"
    for name, step in order:
        x[name] = tcl.snap(x[prev] + step)
        prev = name
    width = tcl.sites_for(x["m2"] + tcl.diff_end() + r.Act_b / 2)
    tcl.row_frame(s, width)

    # Heights, bottom up: two tracks under the NMOS strip (Q, then r), the
    # NMOS strip, three in the band, the PMOS strip, the pin track for B and
    # RN.  The Q track runs along the (wide) VSS rail: M1_e apart.
    t_q = tcl.snap(row.rail_half + r.M1_e + h)
    t_r = tcl.snap(t_q + pitch)
    y_n = tcl.snap(max(t_r + h + r.M1_b + end, row.psd_top + r.pSD_j + w / 2))
    t_1 = tcl.snap(max(y_n + end + r.M1_b + h, y_n + pad / 2 + r.Cnt_e + r.Cnt_a / 2))
    # The A pin on t_2 lies between two wires: it is made tall enough for a
    # Via1 landing (V1_a enclosed by V1_c), or a router could not reach it.
    land = max(r.M1_a, r.V1_a + 2 * r.V1_c)
    t_2 = tcl.snap(t_1 + h + r.M1_b + land / 2)
    t_3 = tcl.snap(t_2 + land / 2 + r.M1_b + h)
    y_p = tcl.snap(max(t_3 + h + r.M1_b + end, row.nwell_bottom + r.NW_c + pad / 2,
                       row.psd_pmos_bottom + r.pSD_i + w / 2))
    t_b = tcl.snap(y_p + end + r.M1_b + end)     # room for the taller RN bar
    # Two tracks under the strip lift it; its Activ must still keep NW_d from the NWell.
    assert y_n + pad / 2 + r.NW_d <= row.nwell_bottom, "NMOS strip too close to the NWell"

    # Diffusion: a narrow strip with a pad at each contact.
    def strip(layer, y, x1, x2, contacts):
        s.paint(layer, x1 - tcl.diff_end(), y - w / 2, x2 + tcl.diff_end(), y + w / 2)
        for cx in contacts:
            s.paint(layer, cx - pad / 2, y - pad / 2, cx + pad / 2, y + pad / 2)
            tcl.contact(s, layer[0] + "dc", cx, y)

    strip("ndiff", y_n, x["Q"], x["m2"], [x[k] for k in ("Q", "rail", "vr", "X", "m1", "r2", "m2")])
    strip("pdiff", y_p, x["Q"], x["xl"], [x[k] for k in ("Q", "rail", "xl")])
    strip("pdiff", y_p, x["vr"], x["m2"], [x[k] for k in ("vr", "X", "m1", "r2", "m2")])

    # Gates through both strips; the Q gates reach down to the Q track, the
    # B gates up to the B track.
    g_lo, g_hi = y_n - w / 2 - r.Gat_c, y_p + w / 2 + r.Gat_c
    for name in ("I", "RN", "Q2", "B2", "A", "B", "Qg"):
        lo = t_q if name in ("Q2", "Qg") else g_lo
        hi = t_b if name in ("RN", "B2", "B") else g_hi
        s.paint("poly", x[name] - r.Gat_a / 2, lo, x[name] + r.Gat_a / 2, hi)

    def gate_pad(name, dx, y):
        """A poly contact dx off gate `name` at height y, joined to the gate."""
        return tcl.gate_contact(s, x[name], x[name] + dx, y)

    # Rails: VSS down from the NMOS contact, VDD up from three PMOS contacts.
    tcl.vwire(s, x["rail"], 0, y_n + end)
    for name in ("rail", "vr", "r2"):
        tcl.vwire(s, x[name], y_p - end, row.height)

    # r (between RN and the network) runs under the NMOS strip.
    for name in ("vr", "r2"):
        tcl.vwire(s, x[name], t_r - h, y_n + end)
    tcl.wire(s, x["vr"] - h, t_r - h, x["r2"] + h, t_r + h)

    # Q feedback: along t_1 to the Q' gate, then on poly down to the Q track,
    # which joins the second Q gate under the strip.
    q2 = gate_pad("Q2", -jog, t_1)
    tcl.wire(s, x["Q"], t_1 - h, q2 + end, t_1 + h)
    qa, qb = gate_pad("Q2", 0, t_q), gate_pad("Qg", 0, t_q)
    tcl.wire(s, qa - end, t_q - h, qb + end, t_q + h)

    # nm on t_1 and pm on t_3, each between its two contacts.
    for name in ("m1", "m2"):
        tcl.vwire(s, x[name], y_n - end, t_1 + h)
        tcl.vwire(s, x[name], t_3 - h, y_p + end)
    tcl.wire(s, x["m1"] - h, t_1 - h, x["m2"] + h, t_1 + h)
    tcl.wire(s, x["m1"] - h, t_3 - h, x["m2"] + h, t_3 + h)

    # X: straight from the NMOS to the PMOS contact in its column, over t_2
    # to the left PMOS contact and the inverter gate.
    tcl.vwire(s, x["X"], y_n - end, y_p + end)
    tcl.vwire(s, x["xl"], t_2 - h, y_p + end)
    xi = gate_pad("I", jog, t_2)
    tcl.wire(s, xi - end, t_2 - h, x["X"] + h, t_2 + h)

    # Pins, each a Metal1 bar no longer than the M1_d area needs (a longer
    # one only adds capacitance).  A: on t_2 right of X's column.  Above the
    # PMOS strip, between the VDD straps: RN, and B joining the two B gates.
    ax = gate_pad("A", jog, t_2)
    s.pin("A", ax - end, t_2 - land / 2, ax - end + min_bar, t_2 + land / 2, "input")
    rn = gate_pad("RN", jog, t_b)     # the straps leave less than min_bar: a taller bar
    s.pin("RN", rn - end, t_b - end, x["vr"] - h - r.M1_b, t_b + end, "input")
    b1, b2 = gate_pad("B2", jog, t_b), gate_pad("B", -jog, t_b)
    s.pin("B", b1 - end, t_b - h, max(b2 + end, b1 - end + min_bar), t_b + h, "input")
    s.pin("Q", x["Q"] - h, y_n - end, x["Q"] + h, y_p + end, "output")
    return s.text()
