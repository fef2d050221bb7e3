#!/usr/bin/env python3
MOS_AREAS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0}"
)

BITS = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]          # index 9 is the dummy


def units(k):
    """MIM units in one half of line k (dummy: 1)."""
    return 1 if k == 9 else 2 ** k


# Rail switches, one PMOS to vrefp and one NMOS to vrefn per half line: (W, nf).
# b8 PMOS 12 um: 0.42 kohm at ss, 1.62 V, -40 C (5.0 kohm*um at Vsg = 1.5 V) against the half
# (0.89 pF at cap high) gives tau = 0.4 ns, so a b8 step is within 0.1 LSB (7.9 tau) in 3.2 ns
# plus about 1 ns of driver delay, inside the 7 ns budget (design review R9).  NMOS to vrefn at
# 1.09 kohm*um: W = 2.6 um for the same resistance.  Lower bits scale by 2 down to the minimum.
RAIL = {8: ((12, 4), (2.6, 2)), 7: ((6, 2), (1.3, 1)), 6: ((3, 1), (0.65, 1)),
        5: ((1.5, 1), (0.42, 1)), 4: ((0.75, 1), (0.42, 1))}
RAIL_MIN = ((0.42, 1), (0.42, 1))

# Line drivers, W in um at L = 0.15: ((NAND2 PMOS, NAND2 series NMOS), (NOR2 NMOS, NOR2 series PMOS)).
# The turn-off paths (NAND2 PMOS for the rail PMOS, NOR2 NMOS for the rail NMOS) are 2-4x stronger
# than the turn-on paths against the same gate load: b8's 12 um PMOS gate (about 25 fF) is released
# in 60 ps by 2 um and taken down in about 0.1 ns by two 1 um NMOS in series.
DRV = {8: ((2, 1), (1, 0.42)), 7: ((1, 0.6), (0.5, 0.42))}
DRV_MIN = ((1, 0.42), (0.42, 0.42))


class Sch:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}",
                      "S {}", "E {}"]
        self.nlab = 0

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def lab(self, x, y, net):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.nlab} lab={net}}}")

    def pin(self, kind, x, y, name, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} lab={net}}}")

    def mos(self, kind, x, y, name, w, l, nf, d, g, s, b):
        self.lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} "
                          f"nf={nf} mult=1 model={kind} spiceprefix=X\n{MOS_AREAS}")
        if kind.startswith("pfet"):
            d, s = s, d                      # pfet symbol: S at the top pin, D at the bottom
        self.lab(x + 20, y - 30, d)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y + 30, s)
        self.lab(x + 20, y, b)

    def mim(self, x, y, name, top, bot, units, w=1, l=1):
        # The kit's model takes its mismatch term from mult, which the symbol's own format leaves at 1.
        # This format passes MF as mult as well, so the one draw of an instance of N units has the
        # spread of the sum of N unit draws (sigma / sqrt(N)).
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} "
                          f"model=cap_mim_m3_1 W={w} L={l} MF={units} spiceprefix=X\n"
                          "format=\"@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF\"}")
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bot)

    def res(self, model, x, y, name, length, p, m, body):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} "
                          f"model={model} spiceprefix=X mult=1}}")
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        self.lab(x - 20, y, body)

    def cap(self, x, y, name, value, a, b):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                          "footprint=1206 device=\"estimated wire load\"}")
        self.lab(x, y - 30, a)
        self.lab(x, y + 30, b)

    def cell(self, cell, x, y, name, pins):
        """Kit standard cell; pins: list of (dx, dy, net) in the symbol's frame."""
        self.lines.append(f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} "
                          "VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }")
        for dx, dy, net in pins:
            self.lab(x + dx, y + dy, net)

    def buf(self, cell, x, y, name, a, z):           # inverters, buffers, delay buffers
        self.cell(cell, x, y, name, [(-40, 0, a), (40, 0, z)])

    def gate2(self, cell, x, y, name, a, b, z):
        self.cell(cell, x, y, name, [(-60, -20, a), (-60, 20, b), (60, 0, z)])

    def gate3(self, cell, x, y, name, a, b, c, z):
        self.cell(cell, x, y, name, [(-60, -40, a), (-60, 0, b), (-60, 40, c), (60, 0, z)])

    def gate4(self, cell, x, y, name, a, b, c, d, z):
        self.cell(cell, x, y, name, [(-60, -60, a), (-60, -20, b), (-60, 20, c), (-60, 60, d), (60, 0, z)])

    def a21oi(self, x, y, name, a1, a2, b1, z):
        self.cell("a21oi_1", x, y, name, [(-80, -40, a1), (-80, 0, a2), (-80, 40, b1), (80, 0, z)])


def main():
    s = Sch()
    s.text(-1400, -1400,
           "gavit_dac: Vcm-based MIM DAC of GAVIT, both sides, with its phase generator.\n"
           "GENERATED by cells/gen_dac.py: edit the script, not this file.\n"
           "Per side 1024 cap_mim_m3_1 units W = L = 1 um (2.65 fF, 3.46 fF at cap high), one\n"
           "instance of N units a bit half (MF = N, passed as m and mult: one mismatch draw of the\n"
           "spread of N unit draws), top plate (c0) on topp/topn.\n"
           "Each bit is two equal halves a and b of 2^k units; dummy a and b one unit each (2.71 pF).\n"
           "Hold: p side a on vrefn if dn_k else vrefp, b on vrefp if up_k else vrefn; n side a on\n"
           "vrefn if up_k else vrefp, b on vrefp if dn_k else vrefn; dummy a on vrefp, b on vrefn.\n"
           "Phases: on clks falling phi_top falls, then phi_s, then (break before make) hold; on\n"
           "clks rising phi_top rises, hold ends once up/dn are cleared, then phi_s rises.\n"
           "No rail switch is on while sampling.",
           0.3)

    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clks"), ("iopin", "vrefp"),
             ("iopin", "vrefn")]
    ports += [("ipin", f"up{k}") for k in range(8, -1, -1)]
    ports += [("ipin", f"dn{k}") for k in range(8, -1, -1)]
    ports += [("opin", "phi_top"), ("opin", "phi_s"), ("iopin", "topp"), ("iopin", "topn")]
    for side in "pn":
        for half in "ab":
            ports += [("iopin", f"bp{side}{half}{k}") for k in BITS]
    for i, (kind, net) in enumerate(ports):
        s.pin(kind, -1400, -1000 + 20 * i, f"p{i + 1}", net)

    # ---- phase generator ----
    x0, y0 = -1000, -1000
    s.text(x0, y0 - 120,
           "Phase generator (kit cells). clki = buf_2(clks) isolates the pin.\n"
           "phi_top = clki: on clks falling it opens first (the sampling instant); on clks rising\n"
           "it closes at once, while the plate lines are still held by the rails, so no line floats\n"
           "while the top plate jumps to vcm (a floating line would be kicked past the rails).\n"
           "phi_s = (phi_top OR phi_top delayed 0.9 ns) AND en, en = holdb delayed 0.9 ns: it falls\n"
           "after the top switch is off and rises only after the rails have let go (break before make).\n"
           "hold = NOT((ptdl AND clrd) OR psd), ptdl = phi_top delayed 1.7 ns AND delayed 4.3 ns,\n"
           "psd = phi_s delayed 0.9 ns: the rails connect after the input switch is off. On clks\n"
           "rising they let go only once up and dn are cleared (clr) and the lines are back at rest\n"
           "through their drivers' slow turn-on edge (clrd = clr delayed 2.6 ns), and no sooner than\n"
           "4.3 ns after phi_top. After a period that set no bit (a stall, the input-range flag) clr is\n"
           "already high, and a top plate left far from vcm reaches it only as the top booster's gate\n"
           "rises (4 ns after clks at ss): a line let go sooner is kicked past vss by the plate's fall.\n"
           "The logic clears up/dn about 1.1 ns after clks rises, later than a fixed delay can be\n"
           "trusted to follow, and a line let go early floats while the top plate still moves.\n"
           "Delays: clkdlybuf4s50_1, 0.43 ns each at tt (dlygate4sd3_1 cannot be used: its\n"
           "hvt device fails the kit's model check at ss, -40 C).")
    s.buf("buf_2", x0, y0, "xclk", "clks", "clki")
    s.buf("buf_4", x0 + 400, y0, "xptb", "clki", "phi_top")
    s.buf("clkdlybuf4s50_1", x0, y0 + 150, "xd1", "phi_top", "ptd1")
    s.buf("clkdlybuf4s50_1", x0 + 200, y0 + 150, "xd2", "ptd1", "ptd")
    s.gate2("or2_1", x0 + 400, y0 + 150, "xpso", "phi_top", "ptd", "ps0")
    s.gate2("and2_1", x0 + 600, y0 + 150, "xpsa", "ps0", "en", "ps1")
    s.buf("buf_4", x0 + 800, y0 + 150, "xpsb", "ps1", "phi_s")
    s.buf("clkdlybuf4s50_1", x0, y0 + 300, "xd3", "phi_s", "psd1")
    s.buf("clkdlybuf4s50_1", x0 + 200, y0 + 300, "xd4", "psd1", "psd")
    s.buf("clkdlybuf4s50_1", x0 + 400, y0 + 560, "xd7", "ptd", "ptd3")
    s.buf("clkdlybuf4s50_1", x0 + 600, y0 + 560, "xd8", "ptd3", "ptd4")
    lag = ["ptd4", "ptd5", "ptd6", "ptd7", "ptd8", "ptd9", "ptd10"]
    for i in range(6):
        s.buf("clkdlybuf4s50_1", x0 + 800 + 200 * (i % 3), y0 + 560 + 120 * (i // 3), f"xd{15 + i}",
              lag[i], lag[i + 1])
    s.gate2("and2_1", x0 + 1400, y0 + 560, "xptl", "ptd4", "ptd10", "ptdl")
    s.a21oi(x0 + 400, y0 + 300, "xhn", "ptdl", "clrd", "psd", "h0")
    s.buf("buf_4", x0 + 600, y0 + 300, "xhb", "h0", "hold")
    s.buf("inv_4", x0 + 600, y0 + 420, "xhi", "h0", "holdb")
    s.buf("clkdlybuf4s50_1", x0, y0 + 450, "xd5", "holdb", "hbd1")
    s.buf("clkdlybuf4s50_1", x0 + 200, y0 + 450, "xd6", "hbd1", "en")

    # ---- up/dn cleared ----
    s.text(x0, y0 + 780, "clr = NOR of the eighteen up/dn lines (NOR4 and NOR2, NAND3 and NAND2, NOR2);\n"
           "clrd = clr delayed 2.6 ns")
    updn = [f"up{k}" for k in range(8, -1, -1)] + [f"dn{k}" for k in range(8, -1, -1)]
    for i in range(4):
        s.gate4("nor4_1", x0 + 150 * i, y0 + 880, f"xcz{i}", *updn[4 * i:4 * i + 4], f"cz{i}")
    s.gate2("nor2_1", x0 + 600, y0 + 880, "xcz4", updn[16], updn[17], "cz4")
    s.gate3("nand3_1", x0, y0 + 1020, "xcn0", "cz0", "cz1", "cz2", "cn0")
    s.gate2("nand2_1", x0 + 150, y0 + 1020, "xcn1", "cz3", "cz4", "cn1")
    s.gate2("nor2_1", x0 + 300, y0 + 1020, "xclr", "cn0", "cn1", "clr")
    chain = ["clr", "clrd1", "clrd2", "clrd3", "clrd4", "clrd5", "clrd"]
    for i in range(6):
        s.buf("clkdlybuf4s50_1", x0 + 450 + 200 * (i % 3), y0 + 1020 + 120 * (i // 3), f"xd{9 + i}",
              chain[i], chain[i + 1])
    s.text(x0 + 900, y0 - 20, "buf_4 on phi_top, phi_s: each drives two boosters' inputs;\n"
           "buf_4 / inv_4 on hold, holdb: each drives 40 gate inputs (about 0.1 pF)")

    # ---- inverted up/dn ----
    s.text(x0, y0 + 560, "upb_k, dnb_k: inv_1 (select of the lines that rest on vrefp)")
    for i, k in enumerate(range(8, -1, -1)):
        s.buf("inv_1", x0 + 150 * i, y0 + 620, f"xiu{k}", f"up{k}", f"upb{k}")
        s.buf("inv_1", x0 + 150 * i, y0 + 700, f"xid{k}", f"dn{k}", f"dnb{k}")

    # ---- lines: rail switches, driver, units, wire load ----
    s.text(0, -1300,
           "Per half line: PMOS to vrefp (on: pg low), NMOS to vrefn (on: ng high); sel = 1 puts the\n"
           "line on vrefp in hold. Driver pg = NAND2(hold, sel), ng = NOR2(holdb, sel): in hold both\n"
           "gates follow NOT sel, so one switch turns off as the other turns on. Break before make:\n"
           "each gate's turn-off edge is its strong path (NAND2 parallel PMOS, NOR2 parallel NMOS) and\n"
           "its turn-on edge the weak one (series NMOS / series PMOS, 2-4x slower), and the rails sit\n"
           "inside the gate swing (P conducts only below vrefp - |Vtp|, N only above vrefn + Vtn).\n"
           "Dummies need no driver: dummy a P gate = holdb, dummy b N gate = hold; their other\n"
           "switch is kept off (equal plate-line parasitics on every line).\n"
           "Rail switch sizes (W um, L = 0.15): b8 P 12 / N 2.6 -> tau 0.4 ns at ss, 1.62 V, -40 C,\n"
           "cap high (design review R9: b8 within 0.1 LSB in 7 ns); halved each bit down to minimum.\n"
           "Wire loads CW*: ESTIMATED (plate line routing and m3 plate to substrate, 5 fF + 0.1 fF a\n"
           "unit; top plate routing 80 fF), until drawn.")
    row = 0
    for side in "pn":
        top = f"top{side}"
        for half in "ab":
            for k in BITS:
                bp = f"bp{side}{half}{k}"
                tag = f"{side.upper()}{half.upper()}{k}"
                t = tag.lower()
                x, y = 0, -1000 + 260 * row
                row += 1
                (wp, nfp), (wn, nfn) = RAIL.get(k, RAIL_MIN)
                if k == 9:
                    pg, ng = ("holdb", "vss") if half == "a" else ("vdd", "hold")
                    sel = "vdd (rests on vrefp)" if half == "a" else "vss (rests on vrefn)"
                else:
                    if side == "p":
                        sel = f"dnb{k}" if half == "a" else f"up{k}"
                    else:
                        sel = f"upb{k}" if half == "a" else f"dn{k}"
                    pg, ng = f"pg_{t}", f"ng_{t}"
                    (wpu, wpd), (wnd, wnu) = DRV.get(k, DRV_MIN)
                    # NAND2 -> pg: parallel PMOS (P off, strong), series NMOS (P on, weak).
                    # The hold devices of both stacks sit at the output: the stack node then rests a
                    # threshold from the rail when hold switches, where the other order left it held
                    # at a rail and hold's edge kicked it 0.18 V past (2.16 V across a device at ff).
                    s.mos("pfet_01v8", x + 300, y, f"MDA{tag}", wpu, 0.15, 1, pg, "hold", "vdd", "vdd")
                    s.mos("pfet_01v8", x + 400, y, f"MDB{tag}", wpu, 0.15, 1, pg, sel, "vdd", "vdd")
                    s.mos("nfet_01v8", x + 500, y, f"MDC{tag}", wpd, 0.15, 1, pg, "hold", f"nx_{t}", "vss")
                    s.mos("nfet_01v8", x + 600, y, f"MDD{tag}", wpd, 0.15, 1, f"nx_{t}", sel, "vss", "vss")
                    # NOR2 -> ng: parallel NMOS (N off, strong), series PMOS (N on, weak)
                    s.mos("nfet_01v8", x + 700, y, f"MDE{tag}", wnd, 0.15, 1, ng, "holdb", "vss", "vss")
                    s.mos("nfet_01v8", x + 800, y, f"MDF{tag}", wnd, 0.15, 1, ng, sel, "vss", "vss")
                    s.mos("pfet_01v8", x + 900, y, f"MDG{tag}", wnu, 0.15, 1, f"px_{t}", sel, "vdd", "vdd")
                    s.mos("pfet_01v8", x + 1000, y, f"MDH{tag}", wnu, 0.15, 1, ng, "holdb", f"px_{t}",
                          "vdd")
                s.mos("pfet_01v8", x, y, f"MP{tag}", wp, 0.15, nfp, bp, pg, "vrefp", "vdd")
                s.mos("nfet_01v8", x + 150, y, f"MN{tag}", wn, 0.15, nfn, bp, ng, "vrefn", "vss")
                n = units(k)
                s.mim(x + 1150, y, f"C{tag}", top, bp, n)
                s.cap(x + 1250, y, f"CW{tag}", f"{5 + 0.1 * n:.1f}f", bp, "vss")
                what = "dummy" if k == 9 else f"b{k}"
                drv = "" if k == 9 else (f"; NAND2 P {wpu} / N {wpd} series, NOR2 N {wnd} / "
                                         f"P {wnu} series")
                s.text(x + 1300, y - 20,
                       f"{what} half {half}, side {side}: {n} unit{'s' if n > 1 else ''}; "
                       f"rails P W={wp} nf={nfp} / N W={wn} nf={nfn}; sel = {sel}{drv}")
    s.cap(x0 + 1000, y0 + 300, "CWTOPP", "80f", "topp", "vss")
    s.cap(x0 + 1100, y0 + 300, "CWTOPN", "80f", "topn", "vss")
    print("\n".join(s.lines))


if __name__ == "__main__":
    main()
