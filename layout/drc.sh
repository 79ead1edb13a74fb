#!/bin/bash
# Kit DRC of the integrator on one thread

set -euo pipefail
gds=$(realpath "$1")
top=$2
out=$(realpath -m "$3")
decks="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc"
mkdir -p "$out"

# run the main deck, then the extra rules
for deck in main extra; do
    if [ $deck = main ]; then file="$decks/ihp-sg13g2.drc"; else file="$decks/rule_decks/sg13g2_maximal.drc"; fi
    echo "running the kit's $deck deck on $top"
    klayout -b -r "$file" -rd input="$gds" -rd report="$out/$deck.lyrdb" -rd topcell="$top" \
        -rd run_mode=flat -rd threads=1 -rd log="$out/$deck.log" > "$out/$deck.out" 2>&1
done

# count what they found
python3 - "$out" <<'PY'
import collections, sys
import xml.etree.ElementTree as tree
from pathlib import Path

total = 0
for report in sorted(Path(sys.argv[1]).glob("*.lyrdb")):
    items = tree.parse(report).getroot().iterfind("items/item")
    found = collections.Counter(item.findtext("category").strip("'\"") for item in items)
    for rule, count in sorted(found.items()):
        print(f"  {report.stem}: {rule} {count}")
    total += sum(found.values())
print(f"drc_errors = {total}")
sys.exit(1 if total else 0)
PY
