#!/usr/bin/env bash
# Real-number model at the corner and mismatch sample: the block decks model_*.sp run with the cells' netlists
# and models from the sign-off header, their points become the model's parameters, and the model converts a
# near-Nyquist tone through the correction logic (sine, its codes kept in model_codes.txt), or the transistor
# ramp record ramp.txt of the same run folder with its flash record ramp_fine.txt, for the model's offset and gain
# against the transistors', from the codes extended by the flash's input and from the codes alone (ramp).
# The model's noise is seeded from SIGNOFF_SEED. Usage: model.sh [sine|ramp]
set -euo pipefail
source benches/spice.sh
mode=${1:-sine}
# Without mismatch the ramp bench's model run at the same corner simulates these decks first, about 45 minutes
# earlier in a whole run. Where its deck text (apart from the run folder's path), its netlist (apart from the
# first comment line) and its finished parameters are there, its log is taken in place of a second simulation
# of the same deck, and command.log says so. A sample, or a run whose netlist differs (a fault's), simulates.
dir=$(cd "${SIGNOFF_DIR}" && pwd)
earlier=""
case "$mode:$(basename "$dir")" in
    sine:*_sample_*) ;;
    sine:*) earlier=$(cd "$dir/../.." && pwd)/ramp/$(basename "$dir") ;;
esac
same_as_earlier() {
    [ -n "$earlier" ] && [ -s "$earlier/model.par" ] && [ -s "$earlier/$1.log" ] && [ -s "$earlier/$1.sp" ] &&
        cmp -s <(sed "s|$earlier|RUN|g" "$earlier/$1.sp") <(sed "s|$dir|RUN|g" "$dir/$1.sp") &&
        cmp -s <(tail -n +2 "$earlier/cells.spice") <(tail -n +2 "${SIGNOFF_NETLIST}")
}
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
    if same_as_earlier "$name"; then
        cp "$earlier/$name.log" "${SIGNOFF_DIR}/$name.log"
        echo "$name: the same deck on the same netlist ran in $earlier; its log is taken"
    else
        run_spice "$name"
    fi
done
python3 -m meas.model params "${SIGNOFF_DIR}" "${SIGNOFF_SEED:-1}" > "${SIGNOFF_DIR}/model.par"
case "$mode" in
    sine) python3 -m meas.model sine "${SIGNOFF_DIR}/model.par" "${SIGNOFF_DIR}/model_codes.txt" ;;
    ramp) python3 -m meas.model ramp "${SIGNOFF_DIR}/ramp.txt" "${SIGNOFF_DIR}/model.par" ;;
    *) echo "error: unknown mode $mode" >&2; exit 1 ;;
esac
