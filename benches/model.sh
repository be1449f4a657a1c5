#!/usr/bin/env bash
# Real-number model at the corner and mismatch sample: the block decks model_*.sp run with the cells' netlists
# and models from the sign-off header, their points become the model's parameters, and the model converts a
# near-Nyquist tone through the correction logic (sine, its codes kept in model_codes.txt), or the transistor
# ramp record ramp.txt of the same run folder, for the model's offset and gain against the transistors' (ramp).
# The model's noise is seeded from SIGNOFF_SEED. Usage: model.sh [sine|ramp]
set -euo pipefail
root=$(pwd)
mode=${1:-sine}
for deck in "$root"/benches/model_*.sp; do
    name=$(basename "$deck" .sp)
    {
        echo "* $name at ${SIGNOFF_CORNER}"
        # .noise does not run under KLU
        if [[ "$name" == model_noise* ]]; then sed -e '/^\.opt/s/ klu//' "${SIGNOFF_HEADER}"; else cat "${SIGNOFF_HEADER}"; fi
        echo ".include ${SIGNOFF_NETLIST}"
        # the deck's own model and cell includes are replaced by the header and the netlist above
        sed -e '1d' -e '/^\.lib /d' -e '/^\.include .*build\/xschem\//d' -e '/^\.include \.\.\/spice\/\(sh\|mdac1\)\.spice/d' \
            -e "s|^\.include sources\.inc|.include $root/benches/sources.inc|" -e "s|\.\./|$root/|g" "$deck" | sed '/^\.end$/d'
        echo ".param vdd=${SIGNOFF_VDD}"
        echo ".end"
    } > "${SIGNOFF_DIR}/$name.sp"
    (cd "${SIGNOFF_DIR}" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "error: ngspice failed on $name" >&2; exit 1; }
    if grep -qiE "^(error|.*simulation\(s\) aborted|.*timestep too small)" "${SIGNOFF_DIR}/$name.log"; then
        echo "error: $name: $(grep -iE -m1 '^(error|.*aborted|.*too small)' "${SIGNOFF_DIR}/$name.log")" >&2
        exit 1
    fi
done
python3 -m meas.model params "${SIGNOFF_DIR}" "${SIGNOFF_SEED:-1}" > "${SIGNOFF_DIR}/model.par"
case "$mode" in
    sine) python3 -m meas.model sine "${SIGNOFF_DIR}/model.par" "${SIGNOFF_DIR}/model_codes.txt" ;;
    ramp) python3 -m meas.model ramp "${SIGNOFF_DIR}/ramp.txt" "${SIGNOFF_DIR}/model.par" ;;
    *) echo "error: unknown mode $mode" >&2; exit 1 ;;
esac
