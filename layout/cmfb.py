import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Block, cap, channel, item, nmos, open_channel, pmos, row, write  # noqa: E402

PORTS = "outp outn cmctl vocm cmbias refresh preset vdd vss".split()
SWAP = dict(outp="outn", outn="outp", rap="ran", ran="rap", rbp="rbn", rbn="rbp")
# Tracks from the nmos row up. The sensed and refreshed nets stay against the nmos row, and
# refresh_t runs two tracks above them to balance the coupling that their own switches give them to
# refresh_b. A net coupling of 1 fF from the refresh lines onto a refresh plate moves the settled
# common mode by about 17 mV.
TRACKS = """cmctl rbn rbp cmbias refresh_t vss rap ran vocm outp vdd outn refresh preset preset_t preset_b
            refresh_b""".split()


block = Block("cmfb", SWAP)
open_channel(block, TRACKS)

# NMOS ROW
# The half-size switches with drain and source on one net take back the channel charge of the
# switch beside them when it opens.
row(block, "n",
    center=[nmos("xs14", "cmctl", "refresh_t", "cmctl", 0.5, 0.13),
            nmos("xs13", "cmctl", "preset_t", "cmbias", 0.5, 0.13),
            nmos("xs15", "cmctl", "preset_b", "cmctl", 0.25, 0.13)],
    pairs=[nmos("xs5", "rbp", "refresh_b", "cmctl", 0.5, 0.13),
           nmos("xs16", "rbp", "refresh_b", "rbp", 0.25, 0.13),
           nmos("xs11", "rbp", "refresh_t", "cmbias", 0.5, 0.13),
           nmos("xs1", "rap", "refresh_b", "outp", 1, 0.3),
           nmos("xs7", "rap", "refresh_t", "vocm", 1, 0.3),
           nmos("xs18", "outp", "preset_t", "vocm", 10, 0.13, 2),
           cap("xcrp", "rbp", "rap", 4.47),
           cap("xcsp", "cmctl", "outp", 6.32)],
    left=[nmos("xd1", "refresh_b", "refresh", "vss", 1, 0.13),
          nmos("xd3", "refresh_t", "refresh_b", "vss", 1, 0.13),
          item("tie", "tie", {"rail": "vss"})],
    right=[nmos("xd5", "preset_b", "preset", "vss", 1, 0.13),
           nmos("xd7", "preset_t", "preset_b", "vss", 1, 0.13),
           item("tie", "tie", {"rail": "vss"})])

# PMOS ROW
row(block, "p",
    pairs=[pmos("xs2", "rap", "refresh_t", "outp", 2, 0.3),
           pmos("xs8", "rap", "refresh_b", "vocm", 2, 0.3),
           pmos("xs19", "outp", "preset_b", "vocm", 20, 0.13, 2)],
    left=[pmos("xd2", "refresh_b", "refresh", "vdd", 2, 0.13),
          pmos("xd4", "refresh_t", "refresh_b", "vdd", 2, 0.13),
          item("tie", "tie", {"rail": "vdd"})],
    right=[pmos("xd6", "preset_b", "preset", "vdd", 2, 0.13),
           pmos("xd8", "preset_t", "preset_b", "vdd", 2, 0.13),
           item("tie", "tie", {"rail": "vdd"})])

channel(block, TRACKS, PORTS)
write(block, sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmfb.gds")
