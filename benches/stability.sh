#!/usr/bin/env bash
# Loop gain of every feedback loop: each stab_*.sp deck runs at the corner, with the cells' netlists and
# models from the sign-off header, and its pm_deg and cm_pm_deg lines are passed on.
set -euo pipefail
root=$(pwd)
# The drawn blocks' loops are cut in their extracted netlists: each amplifier's input-pair gates (on a summing
# node, source or drain on the tail; one device a finger) and its cmfb gates (on the second stage's foot)
# move to ports of their own. The cut fails unless it finds exactly these fingers and leaves no gate behind.
python3 "$root/benches/cut.py" "${SIGNOFF_NETLIST}" sh sh_cut "${SIGNOFF_DIR}/sh_cut.spice" \
    tp:xota_tail:4 tn:xota_tail:4 cmfb:xota_foot2:8
python3 "$root/benches/cut.py" "${SIGNOFF_NETLIST}" mdac1 mdac1_cut "${SIGNOFF_DIR}/mdac1_cut.spice" \
    xp:xota_tail:4 xn:xota_tail:4 cmfb:xota_foot2:12
for deck in "$root"/benches/stab_*.sp; do
    name=$(basename "$deck" .sp)
    {
        echo "* $name at ${SIGNOFF_CORNER}"
        # Sparse, not KLU, for the AC decks: under KLU the MDAC3 deck's operating point settled with the loop
        # railed (A0 of -8 dB), while the transients lose nothing by it
        sed -e '/^\.opt/s/ klu//' "${SIGNOFF_HEADER}"
        echo ".include ${SIGNOFF_NETLIST}"
        echo ".include ${SIGNOFF_DIR}/sh_cut.spice"
        echo ".include ${SIGNOFF_DIR}/mdac1_cut.spice"
        # the deck's own model and cell includes are replaced by the header and the netlist above
        sed -e '1d' -e '/^\.lib /d' -e '/^\.include .*build\/xschem\//d' -e "s|\.\./|$root/|g" "$deck" | sed '/^\.end$/d'
        echo ".param vdd=${SIGNOFF_VDD}"
        echo ".end"
    } > "${SIGNOFF_DIR}/$name.sp"
    (cd "${SIGNOFF_DIR}" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "error: ngspice failed on $name" >&2; exit 1; }
    if grep -qiE "^(error|.*simulation\(s\) aborted|.*timestep too small)" "${SIGNOFF_DIR}/$name.log"; then
        echo "error: $name: $(grep -iE -m1 '^(error|.*aborted|.*too small)' "${SIGNOFF_DIR}/$name.log")" >&2
        exit 1
    fi
    found=$(grep -E "^(cm_)?pm_deg *= *[-0-9.e+]+ *$" "${SIGNOFF_DIR}/$name.log" || true)
    [ -n "$found" ] || { echo "error: $name printed no pm_deg" >&2; exit 1; }
    echo "$found"
done
