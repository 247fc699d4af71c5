# ---------------------------------------------------------------------------
# summary.py: instance counts, area and wire of a routed block
# ---------------------------------------------------------------------------

import sys
from collections import Counter
from pathlib import Path

from openroad import Design, Tech

if len(sys.argv) != 2 or not Path(sys.argv[1]).is_file():
    sys.exit(f"summary.py: give one routed database (openroad -python summary.py BLOCK.odb), not {sys.argv[1:]}")

tech = Tech()
design = Design(tech)
design.readDb(sys.argv[1])
block = design.getBlock()
if block is None or not block.getInsts():
    sys.exit(f"summary.py: {sys.argv[1]} holds no placed block")
micron = block.getDbUnitsPerMicron()

# Instances by cell
counts = Counter(inst.getMaster().getName() for inst in block.getInsts())
cell_area = sum(inst.getMaster().getWidth() * inst.getMaster().getHeight() for inst in block.getInsts()
                if inst.getMaster().getType() != "CORE_SPACER") / micron ** 2

# Core, die and wire
core, die = block.getCoreArea(), block.getDieArea()
core_area = core.dx() * core.dy() / micron ** 2
wire = sum(net.getWire().getLength() for net in block.getNets()
           if net.getSigType() == "SIGNAL" and net.getWire() is not None) / micron

name = block.getName()
print(f"{name}: {sum(counts.values())} instances ({', '.join(f'{count} {cell}' for cell, count in sorted(counts.items()))})")
print(f"{name}: die {die.dx() / micron:.2f} by {die.dy() / micron:.2f} um, core {core_area:.1f} um2, "
      f"cells but fill {cell_area:.1f} um2 ({100 * cell_area / core_area:.1f} % of the core)")
print(f"{name}: {wire:.0f} um of signal wire")
