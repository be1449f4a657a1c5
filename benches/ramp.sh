#!/usr/bin/env bash
# Ramp of the converter at the corner: benches/ramp.sp as it stands, with the cells' netlists and models from the
# sign-off header, then its linearity figures, then the model on the same ramp with parameters from the block
# decks at the same corner (model.sh ramp) for the model's offset and gain against the transistors', from the
# codes extended below the LSB by MDAC3's residue at the flash's strobe (ramp_fine.txt) and from the codes alone.
# The deck runs in up to five tries, two at a time, and the first in order that runs through is taken
# (benches/spice.sh, run_spice_tries).
set -euo pipefail
source benches/spice.sh
converter_deck ramp > "${SIGNOFF_DIR}/ramp.sp"
run_spice_tries ramp
# the deck's own figures (reference difference, comparator swings), then the record's and the model's
grep -E '^(vref_[a-z_]+|swing_[a-z0-9_]+|cm_[a-z0-9_]+) *= *[-+0-9.e]+ *$' "${SIGNOFF_DIR}/ramp.log" || true
python3 -m meas.post ramp
bash "$root/benches/model.sh" ramp
