"""pc_nand2b: balanced two-input NAND (Y = !(A.B)), for completion detection.

    A plain NAND2 has one series stack, Y - A - n - B - VSS: A, next to Y,
    switches Y at once while B must also discharge n, so A is faster than B
    and the delay depends on which input came last.  Here the stack is cut
    in the middle and drawn twice, mirrored (c.f. the STFB flow, Fig. 4):

        stack 1:  Y - A - n1 - B - VSS      stack 2:  VSS - A - n2 - B - Y

    A is on top of stack 1 and at the bottom of stack 2, B the other way
    round, so both inputs see the same circuit (nand2b.cdl).  The PMOS are
    four parallel devices, two per input.

One straight poly line per gate column through both strips; the columns,
left to right, and what each strip has there:

    column    0    1    2    3    4    5    6    7    8
    NMOS      Y    A    n1   B    VSS  A    n2   B    Y     (series: stacks)
    PMOS      Y    A    VDD  B    Y    A    VDD  B    Y     (parallel)

The devices, contacts and gates are mirror-symmetric about column 4 with A
and B exchanged.  In the band between the strips three horizontal Metal1
wires run, one above the other: the A link (poly contacts on columns 1 and
5), the B link (columns 3 and 7) and the Y link that joins the PMOS outputs
to the Y straps at the cell edges.  The two input links overlap, so they
cannot be mirror images: B's runs next to the Y link and A's does not.  B
couples more to Y, and that Miller charge is the skew left (a fraction of
a ps; the Y link keeps as far from B as the rail contacts let it).
The NOR2B (cells/nor2b) is this drawing with the strips' roles exchanged.
"""
from practicecell import kit, tcl

CELL = "pc_nand2b"
PINS = {"A": "input", "B": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
BALANCED = ("A", "B", "A", "B")   # input on gate columns 1, 3, 5, 7


def layout(wn: float = 0.37, wp: float = 0.56, gates: tuple = BALANCED) -> str:
    """Magic Tcl for the cell.

    wn, wp: width of every NMOS and PMOS.  Two stacks of wn in parallel
    drive like one stack of 2 wn, and each input has 2 wn + 2 wp of gate:
    0.37 and 0.56 um give the kit sg13g2_nand2_1's drive and input load.
    gates: the input on each gate column.  ("A", "B", "B", "A") puts A on
    top of both stacks: the plain, unbalanced stack, for comparison."""
    return draw(CELL, "n", wn, wp, gates)


def columns() -> list[float]:
    """x of the nine columns (contact, gate, contact, ..., contact)."""
    r = kit.rules()
    d = tcl.gate_to_contact()     # gate centre to contact centre, L = Gat_a
    # The end columns sit further out than d: the input wire through the
    # poly contact on gate 1 (or 7) keeps M1_b from the Y strap at the edge.
    de = tcl.snap(r.M1_a / 2 + r.M1_b + r.Cnt_a / 2 + r.M1_c1)
    span = 2 * de + 6 * d
    width = tcl.sites_for(span + 2 * tcl.diff_end() + r.Act_b)
    x0 = tcl.snap((width - span) / 2)   # centred: the cell is mirror-symmetric
    xs = [x0, x0 + de] + [x0 + de + k * d for k in range(1, 7)] + [x0 + span]
    return [tcl.snap(x) for x in xs]


def strips(wn: float, wp: float) -> tuple[float, float, float, float]:
    """(NMOS bottom, NMOS top, PMOS bottom, PMOS top)."""
    r, row = kit.rules(), kit.row()
    # NMOS gates keep pSD_j from the tap row's pSD; PMOS sits so that its pSD
    # (Magic grows it pSD_i round the gate) starts where the kit's does.
    yn = tcl.snap(row.psd_top + r.pSD_j)
    yp = tcl.snap(row.psd_pmos_bottom + r.pSD_i)
    return yn, yn + wn, yp, yp + wp


def draw(cell: str, series: str, wn: float, wp: float, gates: tuple) -> str:
    """The drawing shared by pc_nand2b (series="n") and pc_nor2b (series="p")."""
    r, row = kit.rules(), kit.row()
    s = tcl.Script(cell)
    c = columns()
    width = tcl.snap(c[0] + c[8])          # the cell is centred on column 4
    tcl.row_frame(s, width)
    n_lo, n_hi, p_lo, p_hi = strips(wn, wp)
    end = r.Cnt_a / 2 + r.M1_c1            # Metal1 beyond a cut's centre at an endcap
    m = r.M1_a / 2
    # A router reaches a pin with a Via1 that Metal1 encloses by V1_c: each
    # pin has a stretch this tall, the rest of the wires are M1_a.
    via_w = r.V1_a + 2 * r.V1_c

    # Diffusion strips, from the end contacts' outer edges.
    xl, xr = c[0] - tcl.diff_end(), c[8] + tcl.diff_end()
    s.paint("ndiff", xl, n_lo, xr, n_hi)
    s.paint("pdiff", xl, p_lo, xr, p_hi)

    # Gates: one poly line per gate column, through both strips.
    for k in (1, 3, 5, 7):
        s.paint("poly", c[k] - r.Gat_a / 2, n_lo - r.Gat_c, c[k] + r.Gat_a / 2, p_hi + r.Gat_c)

    # Contacts.  The series strip has Y at both ends and its rail in the
    # middle (the stack nodes n1, n2 need none); the parallel strip
    # alternates Y and its rail.  Per strip: contact type, edges, rail y, and
    # +1 if the band (and the other strip) lies above it.
    nmos = ("ndc", n_lo, n_hi, 0.0, +1)
    pmos = ("pdc", p_lo, p_hi, row.height, -1)
    ser, par = (nmos, pmos) if series == "n" else (pmos, nmos)
    cuts = {}          # (strip, column) -> Metal1 extent (low, high) over its cuts
    for strip, rails in ((ser, (4,)), (par, (2, 6))):
        layer, lo, hi, rail_y, toward = strip
        for k in (0, 4, 8) + rails:
            y1, y2 = lo, hi
            if strip is par and k in rails:
                # one cut at the rail's edge of the strip: the Y link below
                # (or above) can then keep well away from the input links
                y1, y2 = (lo, lo + r.Cnt_a + 2 * r.Cnt_c) if toward > 0 else (hi - r.Cnt_a - 2 * r.Cnt_c, hi)
            ys = tcl.contact_column(s, layer, c[k], y1, y2)
            cuts[layer, k] = (ys[0] - end, ys[-1] + end)
        for k in rails:                   # rail straps: from the far cut to the rail
            far = cuts[layer, k][1] if toward > 0 else cuts[layer, k][0]
            tcl.vwire(s, c[k], min(rail_y, far), max(rail_y, far))

    # Band levels.  From the series strip outwards: first input link, then
    # second input link.  A poly contact keeps Cnt_e from the strip, a wire
    # M1_b from the series strip's rail contact; wires are M1_a tall and pass
    # straight over their poly contacts (M1_c1 endcaps left and right).
    s_layer, s_lo, s_hi, _, toward = ser
    strip_edge = s_hi if toward > 0 else s_lo
    rail_cut = cuts[s_layer, 4][1] if toward > 0 else cuts[s_layer, 4][0]
    first = max(r.Cnt_e + r.Cnt_a / 2, toward * (rail_cut - strip_edge) + r.M1_b + m)
    pitch = r.M1_a + r.M1_b
    level = [tcl.snap(strip_edge + toward * (first + k * pitch)) for k in range(2)]
    # The Y link runs over the whole width, next to the second link only:
    # it goes as far from it as the parallel strip's rail contacts allow, to
    # keep that input's coupling to Y (which slows it) small.
    q_layer, q_lo, q_hi, _, _ = par
    q_cut = cuts[q_layer, 2][0] if toward > 0 else cuts[q_layer, 2][1]
    level.append(tcl.snap(q_cut - toward * (r.M1_b + m)))
    q_edge = q_lo if toward > 0 else q_hi
    if (toward * (q_edge - level[1]) < r.Cnt_e + r.Cnt_a / 2
            or toward * (level[2] - level[1]) < pitch):
        raise ValueError(f"the band between the strips is too short for wn={wn}, wp={wp}")

    # Input links: each input's two gates get a poly contact on its gate
    # line at its level; the wire runs from pad to pad.  Neighbouring pads
    # are on different levels but only M1_b apart in y: the gate pitch keeps
    # them Gat_b apart sideways.
    if 2 * tcl.gate_to_contact() - (r.Cnt_a + 2 * r.Cnt_d) < r.Gat_b:
        raise ValueError("poly pads on neighbouring gates would be closer than Gat_b")
    order = sorted(set(gates), key=gates.index)          # the first-named input is nearer the stack
    links = {}
    for name, y in zip(order, level):
        pads = [c[k] for k, g in zip((1, 3, 5, 7), gates) if g == name]
        for x in pads:
            tcl.poly_contact(s, x, y)
        links[name] = (min(pads) - end, max(pads) + end)
        tcl.wire(s, links[name][0], y - m, links[name][1], y + m)
    # The pins: each link grows to via_w tall over a stretch where the other
    # link is not, toward the other link's level (in the balanced order the
    # two stretches are mirror images); a link with no such stretch grows
    # away from the other.
    def clear(mine, other):
        if mine[0] < other[0] - r.M1_b:
            return mine[0], min(mine[1], other[0] - r.M1_b)
        if mine[1] > other[1] + r.M1_b:
            return max(mine[0], other[1] + r.M1_b), mine[1]
        return None

    grow = via_w - r.M1_a
    one, two = order
    for name, other, y, side in ((one, two, level[0], toward), (two, one, level[1], -toward)):
        stretch = clear(links[name], links[other])
        if stretch is None:
            stretch, side = links[name], -side
        lo, hi = (y - m, y + m + grow) if side > 0 else (y - m - grow, y + m)
        s.pin(name, stretch[0], lo, stretch[1], hi, "input")

    # Y: straps at the cell edges join both strips' end contacts; the Y link
    # joins them and the parallel strip's middle contact.
    ext = cuts[s_layer, 0] + cuts[q_layer, 0]
    for k in (0, 8):
        tcl.vwire(s, c[k], min(ext), max(ext))
    yl = level[2]
    mid = cuts[q_layer, 4][1] if toward > 0 else cuts[q_layer, 4][0]   # its far end
    tcl.vwire(s, c[4], min(yl, mid), max(yl, mid))
    tcl.wire(s, c[0] - m, yl - m, c[8] + m, yl + m)
    # Y's pin: the link between the rail contacts, grown away from the input links.
    x1, x2 = c[2] + m + r.M1_b, c[6] - m - r.M1_b
    lo, hi = (yl - m, yl + m + grow) if toward > 0 else (yl - m - grow, yl + m)
    s.pin("Y", x1, lo, x2, hi, "output")
    return s.text()
