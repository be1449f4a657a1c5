#!/usr/bin/env bash
# A converter deck, benches/NAME.sp, at the run's corner and sample (benches/spice.sh), its log on stdout for its
# printed figures, then its record's figures where it writes one. Usage: deck.sh NAME [post]
set -euo pipefail
source benches/spice.sh
name=$1
converter_deck "$name" > "${SIGNOFF_DIR}/$name.sp"
run_spice "$name"
cat "${SIGNOFF_DIR}/$name.log"
if [ "${2:-}" = post ]; then python3 -m meas.post "$name"; fi
