# Sourced by the converter's bench commands: the converter deck with the sign-off header, netlist and fixture,
# and ngspice runs in $SIGNOFF_DIR.
root=$(pwd)
netlist_has() { grep -qi "^\.subckt $1 " "${SIGNOFF_NETLIST}"; }

# the deck's own copies of the drawn blocks dropped (the netlist has them) and the project's paths made absolute
localise() {
    local skip=()
    netlist_has sh && skip+=(-e '\%^\.include \.\./spice/sh\.spice%d')
    netlist_has mdac1 && skip+=(-e '\%^\.include \.\./spice/mdac1\.spice%d')
    sed "${skip[@]}" -e "s|^\.include sources\.inc|.include $root/benches/sources.inc|" -e "s|\.\./|$root/|g" \
        -e "s|[$]ROOT|$root|g"
}

# converter_deck NAME: benches/NAME.sp at the run's corner and sample, fixture.inc inlined, on stdout
converter_deck() {
    echo "* $1 at ${SIGNOFF_CORNER}"
    cat "${SIGNOFF_HEADER}"
    echo ".include ${SIGNOFF_NETLIST}"
    sed -e '1d' -e '/^\.end$/d' "$root/benches/$1.sp" | while IFS= read -r line; do
        if [ "$line" = ".include fixture.inc" ]; then cat "$root/benches/fixture.inc"; else printf '%s\n' "$line"; fi
    done | localise
    echo ".param vdd=${SIGNOFF_VDD}"
    echo ".end"
}

stopped() { grep -qiE "^(error|.*simulation\(s\) aborted|.*timestep too small)" "$1"; }

# run_spice NAME: ngspice on $SIGNOFF_DIR/NAME.sp into NAME.log. With the XSPICE parts of the co-simulated logic
# present, a trapezoidal run now and then stops with "timestep too small" at an instant that the same analog
# circuit without them passes, and that any small change moves (doc/failures.md). Such a deck runs once more,
# whole, with its largest step 5 % shorter, and if that stops too, with gear (the sign-off header's method); each
# stopped log is kept as NAME.log.N and stdout says what ran. Any other stop, or a third, fails.
run_spice() {
    local name=$1 dir=${SIGNOFF_DIR} status=0 tries=0
    (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?
    while [ "$tries" -lt 2 ] && grep -qi "timestep too small" "$dir/$name.log" &&
          grep -qi '^\.options method=trap' "$dir/$name.sp"; do
        tries=$((tries + 1))
        cp "$dir/$name.sp" "$dir/$name.sp.$tries"
        mv "$dir/$name.log" "$dir/$name.log.$tries"
        local at
        at=$(grep -i -m1 -o 'timestep too small; time = [-+0-9.e]*' "$dir/$name.log.$tries" | sed 's/.*= //')
        if [ "$tries" -eq 1 ]; then
            # tran TSTEP TSTOP TSTART TMAX: TMAX x 0.95
            awk '$1 == "tran" && NF >= 5 && $5 ~ /^[0-9.]+n$/ { $5 = sprintf("%gn", 0.95 * substr($5, 1, length($5) - 1)) } { print }' \
                "$dir/$name.sp.$tries" > "$dir/$name.sp"
            echo "$name: trapezoidal integration stopped with 'timestep too small' at $at s; the deck runs again with its largest step 5 % shorter"
        else
            sed -e 's/^\.options method=trap/.options method=gear/I' "$dir/$name.sp.$tries" > "$dir/$name.sp"
            echo "$name: trapezoidal integration stopped again, at $at s; the deck runs again with gear"
        fi
        status=0
        (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?
    done
    if [ "$status" -ne 0 ] || stopped "$dir/$name.log"; then
        echo "error: $name: ngspice exit $status: $(grep -iE -m1 '^(error|.*aborted|.*too small)' "$dir/$name.log")" >&2
        return 1
    fi
}
