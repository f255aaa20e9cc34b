# Deliberate test fault: removes one row from a rule table in a copy of the project, so that the
# yield checker is fed a table with a row missing.
import re
import sys
from pathlib import Path

path, name = Path(sys.argv[1]), sys.argv[2]
text = path.read_text()
rows = text.split("[[rule]]")
kept = [row for row in rows if not re.search(rf'^name = "{re.escape(name)}"$', row, re.M)]
if len(kept) != len(rows) - 1:
    sys.exit(f"{path} has no single row {name}")
path.write_text("[[rule]]".join(kept))
