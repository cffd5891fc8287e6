# Load the 'coral' PCell library into KLayout (GUI or batch):
#   klayout -rm scripts/klayout_coral.py            # GUI: library "coral" in the cell/library browser
#   klayout -b -r scripts/klayout_coral.py          # batch: lists the PCells
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from coral.primitives.library import library  # noqa: E402

lib = library()
names = sorted(lib.layout().pcell_declaration(i).name() for i in lib.layout().pcell_ids())
print(f"coral library: {', '.join(names)}")
