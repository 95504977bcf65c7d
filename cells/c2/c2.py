"""pc_c2: two-input Muller C-element with a weak keeper.

    Q goes high when A and B are both high, low when both are low, and holds
    otherwise.  Schematic (c2.cdl):  a series stack pulls the internal node
    X to !Q when A = B; an inverter drives Q from X; a weak (long) inverter
    from Q back onto X holds the state while A != B.

One diffusion strip per half, shared between the devices, columns left to right:

    VSS/VDD | B | stack | A | X | keeper(Q) | VSS/VDD | inverter(X) | Q

Poly contacts sit in the band between NMOS and PMOS on two levels so that the
A/B pins and the two crossing wires (X to the inverter gate, Q to the keeper
gate) stay a Metal1 space apart.
"""
from practicecell import kit, tcl

CELL = "pc_c2"
PINS = {"A": "input", "B": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}


def layout(wn: float = 0.30, wp: float = 0.50, lk: float = 0.80) -> str:
    """Magic Tcl for the cell.

    wn, wp: width of the stack and inverter devices.  The keeper is Act_a
    wide and lk long, so both stacks overpower it at every corner: the PMOS
    stack, the weaker of the two, sets wp."""
    r, row = kit.rules(), kit.row()
    s = tcl.Script(CELL)
    d = tcl.gate_to_contact()          # gate centre to contact centre, L = Gat_a
    wk = r.Act_a                       # keeper width: the narrowest Activ
    # The keeper's narrow Activ widens again Gat_d from its gate, and the
    # contact beyond keeps Cnt_c inside the wide part.
    dk = lk / 2 + r.Gat_d + r.Cnt_c + r.Cnt_a / 2
    jog = r.M1_b + r.M1_a - d + 0.025  # shift of a pad off its gate, so its
                                       # Metal1 clears the next contact strip

    # Column centres.
    x0 = 0.30
    c = {"rail": x0, "B": x0 + d, "stack": x0 + 2 * d, "A": x0 + 3 * d, "X": x0 + 4 * d}
    c["K"] = c["X"] + dk
    c["rail2"] = c["K"] + dk
    c["I"] = c["rail2"] + d
    c["Q"] = c["I"] + d
    c = {k: tcl.snap(v) for k, v in c.items()}
    width = tcl.sites_for(c["Q"] + tcl.diff_end() + r.Act_b / 2)
    tcl.row_frame(s, width)

    # Diffusion strips: NMOS gates keep pSD_j from the tap row's pSD, PMOS
    # sits so that its pSD (Magic grows it pSD_i round the gate) starts where
    # the kit's does.
    yn = tcl.snap(row.psd_top + r.pSD_j)
    yp = tcl.snap(row.psd_pmos_bottom + r.pSD_i)
    n_lo, n_hi, p_lo, p_hi = yn, yn + wn, yp, yp + wp
    xl, xr = c["rail"] - tcl.diff_end(), c["Q"] + tcl.diff_end()
    kl, kr = c["K"] - lk / 2 - r.Gat_d, c["K"] + lk / 2 + r.Gat_d
    for layer, lo, w in (("ndiff", n_lo, wn), ("pdiff", p_lo, wp)):
        s.paint(layer, xl, lo, kl, lo + w)
        s.paint(layer, kl, lo, kr, lo + wk)      # the keeper's narrow neck
        s.paint(layer, kr, lo, xr, lo + w)

    # Gates: one poly line per column, through both strips.
    g_lo, g_hi = n_lo - r.Gat_c, p_hi + r.Gat_c
    for name in ("B", "A", "I"):
        s.paint("poly", c[name] - r.Gat_a / 2, g_lo, c[name] + r.Gat_a / 2, g_hi)
    s.paint("poly", c["K"] - lk / 2, g_lo, c["K"] + lk / 2, g_hi)

    # Contacts on the strips; the rail columns run to the rails.
    end = r.Cnt_a / 2 + r.M1_c1        # Metal1 beyond a cut's centre at an endcap
    for name in ("rail", "X", "rail2", "Q"):
        ns = tcl.contact_column(s, "ndc", c[name], n_lo, n_hi)
        ps = tcl.contact_column(s, "pdc", c[name], p_lo, p_hi)
        if name.startswith("rail"):
            tcl.vwire(s, c[name], 0, ns[-1] + end)
            tcl.vwire(s, c[name], ps[0] - end, row.height)
        else:
            tcl.vwire(s, c[name], ns[0] - end, ps[-1] + end)

    # Poly contacts on two levels in the band between the strips: a cut
    # keeps Cnt_e from Activ, and the wires through it (2*end tall) keep
    # M1_b from the rail columns' Metal1.
    y_lo = tcl.snap(max(n_hi + r.Cnt_e + r.Cnt_a / 2, ns[-1] + 2 * end + r.M1_b))
    y_hi = tcl.snap(min(p_lo - r.Cnt_e - r.Cnt_a / 2, ps[0] - 2 * end - r.M1_b))
    pads = {"A": (c["A"] - jog, y_lo), "I": (c["I"] - jog, y_lo),
            "B": (c["B"] + jog, y_hi), "K": (c["K"] + jog, y_hi)}
    for name, (x, y) in pads.items():
        tcl.gate_contact(s, c[name], x, y)

    # X to the inverter gate (low level), Q to the keeper gate (high level).
    tcl.hwire_to_contact(s, c["X"], pads["I"][0], y_lo)
    tcl.hwire_to_contact(s, c["Q"], pads["K"][0], y_hi)

    # Pins: A reaches down over the stack node, B up; Q is its contact strip.
    ax, bx = pads["A"][0], pads["B"][0]
    m = r.M1_a / 2
    s.pin("A", ax - m, n_lo, ax + m, y_lo + end, "input")
    s.pin("B", bx - m, y_hi - end, bx + m, p_hi, "input")
    qs = (n_lo + r.Cnt_c, p_hi - r.Cnt_c)
    s.pin("Q", c["Q"] - m, qs[0] - r.M1_c1, c["Q"] + m, qs[1] + r.M1_c1, "output")
    return s.text()
