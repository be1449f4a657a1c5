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

# shorter_step DECK PERCENT: DECK on stdout with its largest step (tran TSTEP TSTOP TSTART TMAX) PERCENT % shorter
shorter_step() {
    awk -v f="$(( 100 - $2 ))" '$1 == "tran" && NF >= 5 && $5 ~ /^[0-9.]+n$/ {
        $5 = sprintf("%gn", f / 100 * substr($5, 1, length($5) - 1)) } { print }' "$1"
}

# with_gear DECK: DECK on stdout with gear in place of trapezoidal integration
with_gear() {
    sed -e 's/^\.options method=trap/.options method=gear/I' "$1"
}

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
            shorter_step "$dir/$name.sp.$tries" 5 > "$dir/$name.sp"
            echo "$name: trapezoidal integration stopped with 'timestep too small' at $at s; the deck runs again with its largest step 5 % shorter"
        else
            with_gear "$dir/$name.sp.$tries" > "$dir/$name.sp"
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

# run_spice_tries NAME: for a long deck, where a stop late in the run followed by a whole rerun would take the
# bench past its minutes (the ramp at slow, commit d307336: stopped at 13.75 of 14.4 us after 24 minutes, the
# rerun with a 5 % shorter step at 1.90 us). The same deck in five tries, in this order: as it is, with its
# largest step 5, 10 and 15 % shorter, and with gear; two tries run at once, each in its own folder NAME.tryK
# with one ngspice on one thread, and the next try starts as soon as one stops with "timestep too small". The
# first try in that order that runs through is taken, whatever the order in which they end: its files are
# moved into the run folder, later tries are stopped, and a try that stopped keeps its deck and log as NAME.sp.K
# and NAME.log.K; stdout says what ran. Any other stop, or a stop of all five, fails. A deck that is not
# trapezoidal runs once, through run_spice.
run_spice_tries() {
    local name=$1 dir=${SIGNOFF_DIR} last=5 width=2 next=1 best="" k t pid status log at earlier
    local -A pid_of=() try_of=()
    local -a running=() kept=()
    if ! grep -qi '^\.options method=trap' "$dir/$name.sp"; then
        run_spice "$name"
        return
    fi
    trap 'kill $(jobs -p) 2>/dev/null' EXIT
    trap 'kill $(jobs -p) 2>/dev/null; exit 143' TERM INT
    while :; do
        # start tries while a slot is free and no earlier try has run through
        while [ "${#running[@]}" -lt "$width" ] && [ "$next" -le "$last" ] && { [ -z "$best" ] || [ "$next" -lt "$best" ]; }; do
            rm -rf "$dir/$name.try$next"
            mkdir "$dir/$name.try$next"
            try_deck "$dir/$name.sp" "$next" > "$dir/$name.try$next/$name.sp"
            (cd "$dir/$name.try$next" && exec ngspice -b "$name.sp" > "$name.log" 2>&1) &
            pid_of[$next]=$!
            try_of[$!]=$next
            running+=("$next")
            if [ "$next" -gt 1 ]; then echo "$name: try $next starts, $(try_describe "$next")"; fi
            next=$((next + 1))
        done
        if [ "${#running[@]}" -eq 0 ]; then break; fi
        # the next try to end
        pid=""
        status=0
        wait -n -p pid $(for t in "${running[@]}"; do echo "${pid_of[$t]}"; done) || status=$?
        k=${try_of[$pid]}
        kept=()
        for t in "${running[@]}"; do if [ "$t" != "$k" ]; then kept+=("$t"); fi; done
        running=("${kept[@]}")
        log="$dir/$name.try$k/$name.log"
        if [ "$status" -eq 0 ] && ! stopped "$log"; then
            if [ -z "$best" ] || [ "$k" -lt "$best" ]; then best=$k; fi
            kept=()
            for t in "${running[@]}"; do
                if [ "$t" -gt "$best" ]; then
                    kill "${pid_of[$t]}" 2>/dev/null || true
                    wait "${pid_of[$t]}" 2>/dev/null || true
                else
                    kept+=("$t")
                fi
            done
            running=("${kept[@]}")
        elif grep -qi "timestep too small" "$log"; then
            at=$(grep -i -m1 -o 'timestep too small; time = [-+0-9.e]*' "$log" | sed 's/.*= //')
            echo "$name: try $k ($(try_describe "$k")) stopped with 'timestep too small' at $at s"
            cp "$dir/$name.try$k/$name.sp" "$dir/$name.sp.$k"
            cp "$log" "$dir/$name.log.$k"
            rm -rf "$dir/$name.try$k"
        else
            kill $(jobs -p) 2>/dev/null || true
            wait 2>/dev/null || true
            trap - EXIT TERM INT
            echo "error: $name: try $k: ngspice exit $status: $(grep -iE -m1 '^(error|.*aborted|.*too small)' "$log")" >&2
            return 1
        fi
        # taken once no earlier try is still running
        if [ -n "$best" ]; then
            earlier=0
            for t in "${running[@]}"; do if [ "$t" -lt "$best" ]; then earlier=1; fi; done
            if [ "$earlier" -eq 0 ]; then break; fi
        fi
    done
    trap - EXIT TERM INT
    if [ -z "$best" ]; then
        echo "error: $name: all $last tries stopped with 'timestep too small'" >&2
        return 1
    fi
    for t in $(seq "$best" "$last"); do
        if [ "$t" -ne "$best" ]; then rm -rf "$dir/$name.try$t"; fi
    done
    mv -f "$dir/$name.try$best"/* "$dir/"
    rmdir "$dir/$name.try$best"
    if [ "$best" -gt 1 ]; then echo "$name: try $best ($(try_describe "$best")) ran through and is taken"; fi
    return 0
}

# try_deck DECK K: try K of run_spice_tries on stdout; 2 to 4 with the largest step (tran TSTEP TSTOP TSTART
# TMAX) 5, 10 and 15 % shorter, 5 with gear
try_deck() {
    case $2 in
        1) cat "$1" ;;
        5) with_gear "$1" ;;
        *) shorter_step "$1" "$(( 5 * ($2 - 1) ))" ;;
    esac
}

try_describe() {
    case $1 in
        1) echo "as it is" ;;
        5) echo "with gear" ;;
        *) echo "with its largest step $(( 5 * ($1 - 1) )) % shorter" ;;
    esac
}
