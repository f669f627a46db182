import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Block, cap, channel, item, nmos, open_channel, pmos, row, write  # noqa: E402

PORTS = "topp topn outp outn cmctl cmbias ibias reset connect preset vdd vss".split()
SWAP = dict(topp="topn", outp="outn", foldp="foldn", srcp="srcn", fbp="fbn", boostpp="boostpn", boostnp="boostnn",
            tailbp="tailbn", foldrpu="foldrnu", foldspu="foldsnu", mirbp="mirbn", tailcp="tailcn", foldrp="foldrn",
            foldsp="foldsn", mircp="mircn", senseup="senseun", senselp="senseln", mircbp="mircbn", mirobp="mirobn",
            mirccp="mirccn", mirocp="mirocn")
SWAP.update({value: key for key, value in SWAP.items()})

# Tracks from the nmos row up. The summing nodes sit against the nmos row with vss between them,
# the filtered bias and not the pin beside topn, and every output and fold track has two quiet
# neighbours that run the whole width. Nets of one
# half share a track with their mirror image.
TRACKS = """topp vss topn vbn ibias tail rtail refn cmctl srcp/srcn tailcp/tailcn foldrp/foldrn foldsp/foldsn
            mircp/mircn boostnp/boostnn fbp/fbn reset_t connect_t preset_t reset connect preset reset_b connect_b preset_b cmbias
            vcp outp vdd outn vcn foldp vbp foldn refp foldrpu/foldrnu foldspu/foldsnu mirbp/mirbn
            tailbp/tailbn boostpp/boostpn senseup/senseun senselp/senseln mircbp/mircbn mirobp/mirobn
            mirccp/mirccn mirocp/mirocn""".split()


block = Block("residue_amp", SWAP)
open_channel(block, TRACKS)

# NMOS ROW
# Input pair split in halves as D A B B A D about the axis, with the output short on the axis; the
# dummies are shorted to vss.
dummy = nmos("dummy", "vss", "vss", "vss", 50 / 3, 0.5)
pair_a = nmos("xm1", "foldp", "topp", "tail", 50, 0.5, 3)
pair_b = nmos("xm2", "foldn", "topn", "tail", 50, 0.5, 3)
row(block, "n",
    center=[dummy, pair_a, pair_b, nmos("xms5", "outp", "reset_t", "outn", 5, 0.3), pair_b, pair_a, dummy],
    pairs=[nmos("xm0", "tail", "vbn", "vss", 105, 0.5, 19),
           nmos("xmr1", "refp", "topp", "rtail", 2.63, 0.5),
           nmos("xm7", "outp", "boostnp", "srcp", 54, 0.5, 3),
           nmos("xm9", "srcp", "cmctl", "vss", 54, 0.5, 19),
           nmos("xmcp6", "boostnp", "vcn", "foldsp", 5.4, 0.5),
           nmos("xmcp8", "foldsp", "vbn", "vss", 11.25, 0.5),
           nmos("xmcp7", "foldrp", "vbn", "vss", 11.25, 0.5),
           nmos("xmcp5", "mircp", "vcn", "foldrp", 5.4, 0.5),
           nmos("xmbp4", "boostpp", "vcn", "mirobp", 5.4, 0.5),
           nmos("xmbp10", "mirobp", "mirbp", "vss", 2.7, 0.5),
           nmos("xmbp9", "mircbp", "mirbp", "vss", 2.7, 0.5),
           nmos("xmbp3", "mirbp", "vcn", "mircbp", 5.4, 0.5),
           nmos("xmbp1", "foldrpu", "refp", "tailbp", 20, 0.5, 2),
           nmos("xmbp2", "foldspu", "senseup", "tailbp", 20, 0.5, 2),
           item("res", "xrsenseup", {"a": "foldp", "b": "senseup"}, w=1, l=2),
           item("res", "xrsenselp", {"a": "srcp", "b": "senselp"}, w=1, l=2),
           nmos("xmbp0", "tailbp", "vbn", "vss", 15, 0.5, 2),
           nmos("xms7", "outp", "connect_t", "fbp", 10, 0.3),
           nmos("xms1", "fbp", "reset_t", "topp", 1, 0.5),
           cap("xcfp1", "topp", "fbp", 5.16),
           cap("xcfp2", "topp", "fbp", 5.16),
           cap("xcf1", "vbn", "vss", 14.9),
           cap("xcf2", "vbn", "vss", 14.9),
           cap("xcf3", "vbn", "vss", 14.9)],
    left=[item("tie", "tie", {"rail": "vss"}),
          nmos("xmb0", "ibias", "ibias", "vss", 7.5, 0.5),
          item("chain", "xrf", {"a": "ibias", "b": "vbn"}, w=0.5, l=12, count=8),
          nmos("xmbf", "ibias", "preset_t", "vbn", 8, 0.13),
          nmos("xmb1", "vbp", "vbn", "vss", 7.5, 0.5),
          nmos("xmb4", "vcp", "vbn", "vss", 7.5, 0.5),
          nmos("xmb6", "vcn", "vcn", "vss", 1.8, 0.3),
          nmos("xmr0", "rtail", "vbn", "vss", 5.526, 0.5),
          nmos("xmr7", "cmbias", "vcn", "refn", 2.842, 0.5),
          nmos("xmr9", "refn", "cmbias", "vss", 2.842, 0.5)],
    right=[nmos("xmd1", "reset_b", "reset", "vss", 1, 0.13),
           nmos("xmd3", "reset_t", "reset_b", "vss", 2, 0.13),
           nmos("xmd5", "connect_b", "connect", "vss", 1, 0.13),
           nmos("xmd7", "connect_t", "connect_b", "vss", 2, 0.13),
           nmos("xmd9", "preset_b", "preset", "vss", 1, 0.13),
           nmos("xmd11", "preset_t", "preset_b", "vss", 1, 0.13),
           item("tie", "tie", {"rail": "vss"})])

# PMOS ROW
row(block, "p",
    center=[pmos("xms6", "outp", "reset_b", "outn", 10, 0.3)],
    pairs=[pmos("xm5", "outp", "boostpp", "foldp", 120, 0.3, 10),
           pmos("xm3", "foldp", "vbp", "vdd", 456, 0.5, 38),
           pmos("xmcp4", "boostnp", "vcp", "mirocp", 8, 0.5),
           pmos("xmcp10", "mirocp", "mircp", "vdd", 4, 0.5),
           pmos("xmcp9", "mirccp", "mircp", "vdd", 4, 0.5),
           pmos("xmcp3", "mircp", "vcp", "mirccp", 8, 0.5),
           pmos("xmcp2", "foldsp", "senselp", "tailcp", 20, 0.5, 2),
           pmos("xmcp1", "foldrp", "refn", "tailcp", 20, 0.5, 2),
           pmos("xmcp0", "tailcp", "vbp", "vdd", 48, 0.5, 4),
           pmos("xmbp6", "boostpp", "vcp", "foldspu", 12, 0.3),
           pmos("xmbp5", "mirbp", "vcp", "foldrpu", 12, 0.3),
           pmos("xmbp8", "foldspu", "vbp", "vdd", 36, 0.5, 3),
           pmos("xmbp7", "foldrpu", "vbp", "vdd", 36, 0.5, 3),
           pmos("xms8", "outp", "connect_b", "fbp", 20, 0.3, 2),
           pmos("xms2", "fbp", "reset_b", "topp", 2, 0.5),
           cap("xcbpp", "boostpp", "vdd", 10),
           cap("xcbnp", "boostnp", "vss", 12.9)],
    left=[item("tie", "tie", {"rail": "vdd"}),
          pmos("xmb2", "vbp", "vbp", "vdd", 24, 0.5, 2),
          pmos("xmb3", "vcp", "vcp", "vdd", 2.5, 0.2),
          pmos("xmb5", "vcn", "vbp", "vdd", 24, 0.5, 2),
          pmos("xmr3", "refp", "vbp", "vdd", 24, 0.5, 2),
          pmos("xmr5", "cmbias", "vcp", "refp", 6.316, 0.3)],
    right=[pmos("xmd2", "reset_b", "reset", "vdd", 2, 0.13),
           pmos("xmd4", "reset_t", "reset_b", "vdd", 4, 0.13),
           pmos("xmd6", "connect_b", "connect", "vdd", 2, 0.13),
           pmos("xmd8", "connect_t", "connect_b", "vdd", 4, 0.13),
           pmos("xmd10", "preset_b", "preset", "vdd", 2, 0.13),
           pmos("xmd12", "preset_t", "preset_b", "vdd", 2, 0.13),
           item("tie", "tie", {"rail": "vdd"})])

channel(block, TRACKS, PORTS)
write(block, sys.argv[1] if len(sys.argv) > 1 else "build/gds/residue_amp.gds")
