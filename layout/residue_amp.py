import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Block, channel, item, open_channel, row, write  # noqa: E402

PORTS = "topp topn outp outn cmctl cmbias ibias reset connect vdd vss".split()
SWAP = dict(topp="topn", topn="topp", outp="outn", outn="outp", foldp="foldn", foldn="foldp",
            srcp="srcn", srcn="srcp", fbp="fbn", fbn="fbp")
# Tracks from the nmos row up. The summing nodes sit against the nmos row with vss between them,
# and every output and fold track has quiet neighbours only.
TRACKS = """topp vss topn ibias tail replica cmctl srcp srcn fbp fbn reset_t connect_t reset connect
            reset_b connect_b cmbias outp vdd outn vcn foldp vbp foldn vcp""".split()


def nmos(name, d, g, s, w, l, ng=1):
    return item("nmos", name, {"d": d, "g": g, "s": s}, w=w, l=l, ng=ng)


def pmos(name, d, g, s, w, l, ng=1):
    return item("pmos", name, {"d": d, "g": g, "s": s}, w=w, l=l, ng=ng)


def cap(name, top, bottom, side):
    return item("cap", name, {"t": top, "b": bottom}, side=side)


block = Block("residue_amp", SWAP)
open_channel(block, TRACKS)

# NMOS ROW
# Input pair split in halves as D A B B A D about the axis; the dummies are shorted to vss.
dummy = nmos("dummy", "vss", "vss", "vss", 20, 0.5, 2)
pair_a = nmos("xm1", "foldp", "topp", "tail", 50, 0.5, 5)
pair_b = nmos("xm2", "foldn", "topn", "tail", 50, 0.5, 5)
row(block, "n",
    center=[dummy, pair_a, pair_b, pair_b, pair_a, dummy],
    pairs=[nmos("xm0", "tail", "ibias", "vss", 105, 0.5, 14),
           nmos("xm7", "outp", "vcn", "srcp", 54, 0.5, 6),
           nmos("xm9", "srcp", "cmctl", "vss", 54, 0.5, 6),
           nmos("xms7", "outp", "connect_t", "fbp", 10, 0.3),
           nmos("xms1", "fbp", "reset_t", "topp", 1, 0.5),
           cap("xcfp1", "topp", "fbp", 5.16),
           cap("xcfp2", "topp", "fbp", 5.16)],
    left=[item("tie", "tie", {"rail": "vss"}),
          nmos("xmb0", "ibias", "ibias", "vss", 7.5, 0.5),
          nmos("xmb1", "vbp", "ibias", "vss", 7.5, 0.5),
          nmos("xmb4", "vcp", "ibias", "vss", 7.5, 0.5),
          nmos("xmb6", "vcn", "vcn", "vss", 1.8, 0.3),
          nmos("xmr2", "cmbias", "vcn", "replica", 5.4, 0.5),
          nmos("xmr3", "replica", "cmbias", "vss", 5.4, 0.5)],
    right=[nmos("xms5", "outp", "reset_t", "outn", 5, 0.3),
           nmos("xmd1", "reset_b", "reset", "vss", 1, 0.13),
           nmos("xmd3", "reset_t", "reset_b", "vss", 2, 0.13),
           nmos("xmd5", "connect_b", "connect", "vss", 1, 0.13),
           nmos("xmd7", "connect_t", "connect_b", "vss", 2, 0.13),
           item("tie", "tie", {"rail": "vss"})])

# PMOS ROW
row(block, "p",
    center=[pmos("xms6", "outp", "reset_b", "outn", 10, 0.3)],
    pairs=[pmos("xm5", "outp", "vcp", "foldp", 120, 0.3, 12),
           pmos("xm3", "foldp", "vbp", "vdd", 456, 0.5, 38),
           pmos("xms8", "outp", "connect_b", "fbp", 20, 0.3, 2),
           pmos("xms2", "fbp", "reset_b", "topp", 2, 0.5)],
    left=[item("tie", "tie", {"rail": "vdd"}),
          pmos("xmb2", "vbp", "vbp", "vdd", 24, 0.5, 2),
          pmos("xmb3", "vcp", "vcp", "vdd", 1.5, 0.2),
          pmos("xmb5", "vcn", "vbp", "vdd", 24, 0.5, 2),
          pmos("xmr1", "cmbias", "vbp", "vdd", 12, 0.5)],
    right=[pmos("xmd2", "reset_b", "reset", "vdd", 2, 0.13),
           pmos("xmd4", "reset_t", "reset_b", "vdd", 4, 0.13),
           pmos("xmd6", "connect_b", "connect", "vdd", 2, 0.13),
           pmos("xmd8", "connect_t", "connect_b", "vdd", 4, 0.13),
           item("tie", "tie", {"rail": "vdd"})])

channel(block, TRACKS, PORTS)
write(block, sys.argv[1] if len(sys.argv) > 1 else "build/gds/residue_amp.gds")
