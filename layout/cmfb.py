import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Block, cap, channel, item, nmos, open_channel, pmos, row, write  # noqa: E402

PORTS = "outp outn cmctl vocm cmbias refresh preset vdd vss".split()
SWAP = dict(outp="outn", outn="outp", rap="ran", ran="rap", rbp="rbn", rbn="rbp")
# Tracks from the nmos row up. The refresh plates that join cmctl sit between cmctl and cmbias,
# away from every line that moves between the two moments their charge is taken. vss separates
# them from to_cmbias and to_cmctl, and vdd separates those from the output plates. The lines of
# the driver chain run above the outputs.
TRACKS = """cmctl rbn rbp cmbias vss to_cmbias to_cmctl vdd rap ran vocm outp vdd outn vss refresh early_b
            early_t refresh_b refresh_t preset preset_t preset_b""".split()


block = Block("cmfb", SWAP)
open_channel(block, TRACKS)

# NMOS ROW
# The plate switches sit beside their capacitors, so no other line crosses the plate tracks.
row(block, "n",
    center=[nmos("xs14", "cmctl", "to_cmbias", "cmctl", 1.4, 0.13),
            nmos("xs13", "cmctl", "preset_t", "cmbias", 1, 0.3),
            nmos("xs15", "cmctl", "preset_b", "cmctl", 0.6, 0.3)],
    pairs=[nmos("xs5", "rbp", "to_cmctl", "cmctl", 0.7, 0.13),
           nmos("xs11", "rbp", "to_cmbias", "cmbias", 0.5, 0.13),
           cap("xcrp", "rbp", "rap", 4.47),
           cap("xcsp", "cmctl", "outp", 6.32),
           nmos("xs1", "rap", "refresh_b", "outp", 1, 0.3),
           nmos("xs7", "rap", "refresh_t", "vocm", 1, 0.3),
           nmos("xs18", "outp", "preset_t", "vocm", 10, 0.3, 2)],
    left=[nmos("xd17", "to_cmctl", "refresh", "vss", 1, 0.13),
          nmos("xd18", "to_cmctl", "refresh_t", "vss", 1, 0.13),
          nmos("xd13", "to_cmbias", "early_b", "vss", 1, 0.13),
          nmos("xd14", "to_cmbias", "refresh_b", "vss", 1, 0.13),
          nmos("xd3", "refresh_t", "refresh_b", "vss", 1, 0.13),
          nmos("xd11", "refresh_b", "early_t", "vss", 1, 0.13),
          nmos("xd9", "early_t", "early_b", "vss", 1, 0.13),
          nmos("xd1", "early_b", "refresh", "vss", 1, 0.13),
          item("tie", "tie", {"rail": "vss"})],
    right=[nmos("xd5", "preset_b", "preset", "vss", 1, 0.13),
           nmos("xd7", "preset_t", "preset_b", "vss", 1, 0.13),
           item("tie", "tie", {"rail": "vss"})])

# PMOS ROW
row(block, "p",
    pairs=[pmos("xs2", "rap", "refresh_t", "outp", 2, 0.3),
           pmos("xs8", "rap", "refresh_b", "vocm", 2, 0.3),
           pmos("xs19", "outp", "preset_b", "vocm", 20, 0.3, 2)],
    left=[pmos("xd20", "to_cmctl", "refresh_t", "early_b", 2, 0.13),
          pmos("xd16", "to_cmbias", "refresh_b", "early_t", 2, 0.13),
          pmos("xd4", "refresh_t", "refresh_b", "vdd", 2, 0.13),
          pmos("xd12", "refresh_b", "early_t", "vdd", 2, 0.13),
          pmos("xd10", "early_t", "early_b", "vdd", 2, 0.13),
          pmos("xd2", "early_b", "refresh", "vdd", 2, 0.13),
          item("tie", "tie", {"rail": "vdd"})],
    right=[pmos("xd6", "preset_b", "preset", "vdd", 2, 0.13),
           pmos("xd8", "preset_t", "preset_b", "vdd", 2, 0.13),
           item("tie", "tie", {"rail": "vdd"})])

channel(block, TRACKS, PORTS)
write(block, sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmfb.gds")
