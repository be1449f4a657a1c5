#!/usr/bin/env bash
# Ramp of the converter at the corner: benches/ramp.sp as it stands, with the cells' netlists and models from the
# sign-off header, then its linearity figures, then the model on the same ramp with parameters from the block
# decks at the same corner (model.sh ramp) for the model's offset and gain against the transistors'.
set -euo pipefail
root=$(pwd)
netlist_has() { grep -qi "^\.subckt $1 " "${SIGNOFF_NETLIST}"; }
fixture() {
    # drawn blocks come from the netlist; the logic's compiled bench from the project's build
    local skip=()
    netlist_has sh && skip+=(-e '\%^\.include \.\./spice/sh\.spice%d')
    netlist_has mdac1 && skip+=(-e '\%^\.include \.\./spice/mdac1\.spice%d')
    sed "${skip[@]}" -e "s|^\.include sources\.inc|.include $root/benches/sources.inc|" -e "s|\.\./|$root/|g" \
        -e "s|[$]ROOT|$root|g" "$root/benches/fixture.inc"
}
{
    echo "* ramp at ${SIGNOFF_CORNER}"
    cat "${SIGNOFF_HEADER}"
    echo ".include ${SIGNOFF_NETLIST}"
    sed -e '1d' -e '/^\.end$/d' "$root/benches/ramp.sp" | while IFS= read -r line; do
        if [ "$line" = ".include fixture.inc" ]; then fixture; else printf '%s\n' "$line"; fi
    done
    echo ".param vdd=${SIGNOFF_VDD}"
    echo ".end"
} > "${SIGNOFF_DIR}/ramp.sp"
(cd "${SIGNOFF_DIR}" && ngspice -b ramp.sp > ramp.log 2>&1) || { echo "error: ngspice failed on ramp" >&2; exit 1; }
if grep -qiE "^(error|.*simulation\(s\) aborted|.*timestep too small)" "${SIGNOFF_DIR}/ramp.log"; then
    echo "error: ramp: $(grep -iE -m1 '^(error|.*aborted|.*too small)' "${SIGNOFF_DIR}/ramp.log")" >&2
    exit 1
fi
# the deck's own figures (reference difference, comparator swings), then the record's and the model's
grep -E '^(vref_[a-z_]+|swing_[a-z0-9_]+) *= *[-+0-9.e]+ *$' "${SIGNOFF_DIR}/ramp.log" || true
python3 -m meas.post ramp
bash "$root/benches/model.sh" ramp
