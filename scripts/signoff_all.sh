#!/usr/bin/env bash
# Sign-off of every configuration

set -uo pipefail
export LC_ALL=C

cd "$(dirname "${BASH_SOURCE[0]}")/.." || exit 2

signoff_command="${SIGNOFF:-signoff}"
log_dir="build/signoff-logs"
status=0

# List configurations
find_configurations() {
    local path
    for path in signoff/*.toml; do
        [[ -f "$path" && "$path" != *.limits.toml ]] && printf '%s\n' "$path"
    done
}

# Read last non-empty line
last_line() {
    awk 'NF { line = $0 } END { print line }' "$1"
}

declare -a configurations=()
mapfile -t configurations < <(find_configurations)

if [[ ${#configurations[@]} -eq 0 ]]; then
    echo "signoff_all: FAIL: no configuration found under signoff/ (only *.limits.toml or nothing)"
    exit 1
fi

if ! command -v "$signoff_command" >/dev/null 2>&1; then
    echo "signoff_all: FAIL: the command '$signoff_command' cannot be found, so no configuration can run"
    exit 1
fi

rm -rf "$log_dir"
mkdir -p "$log_dir"

declare -A exit_of=() verdict_of=() result_of=() seconds_of=()

echo "signoff_all: ${#configurations[@]} configuration(s): ${configurations[*]}"

for config in "${configurations[@]}"; do
    name="$(basename "$config" .toml)"
    log="$log_dir/$name.out"

    # Run one configuration in the foreground
    # signoff uses every core, so a second run at the same time would only slow both.
    echo
    echo "signoff_all: running $signoff_command run $config (output in $log)"
    started=$SECONDS
    "$signoff_command" run "$config" </dev/null 2>&1 | tee "$log"
    codes=("${PIPESTATUS[@]}")
    rc=${codes[0]}
    seconds_of[$config]=$((SECONDS - started))

    # Judge the verdict
    # signoff follows the verdict word with the configuration's name and a summary, so only the
    # first two words of the last line are compared.
    last="$(last_line "$log")"
    verdict="none"
    if [[ "$last" =~ ^SIGNOFF\ (PASS|OPEN|PARTIAL|FAIL|ERROR)(\ .*)?$ ]]; then
        verdict="${BASH_REMATCH[1]}"
    fi

    reasons=()
    if (( rc > 128 )); then
        reasons+=("killed by signal $((rc - 128))")
    elif (( rc != 0 )); then
        reasons+=("exit $rc")
    fi
    if (( codes[1] != 0 )); then
        reasons+=("log not written")
    fi
    if grep -q '^Traceback (most recent call last):' "$log"; then
        reasons+=("traceback in output")
    fi
    case "$verdict" in
        PASS | OPEN) ;;
        PARTIAL) reasons+=("SIGNOFF PARTIAL left checks out") ;;
        FAIL | ERROR) reasons+=("SIGNOFF $verdict") ;;
        *)
            if grep -Eq '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)( |$)' "$log"; then
                reasons+=("verdict is not the last line")
            else
                reasons+=("no verdict")
            fi
            ;;
    esac

    exit_of[$config]=$rc
    verdict_of[$config]=$verdict
    if [[ ${#reasons[@]} -eq 0 ]]; then
        if [[ "$verdict" == "PASS" ]]; then
            result_of[$config]="signed off"
        else
            result_of[$config]="open, every failure is on signoff/pending"
        fi
    else
        joined="${reasons[0]}"
        for reason in "${reasons[@]:1}"; do
            joined+=", $reason"
        done
        result_of[$config]="FAIL: $joined"
        status=1
    fi
done

# Compare records with configurations
# Take the list again so that a configuration added during the run is caught too.
mapfile -t found_at_end < <(find_configurations)
for config in "${configurations[@]}" "${found_at_end[@]}"; do
    if [[ -z "${result_of[$config]+set}" ]]; then
        exit_of[$config]="-"
        verdict_of[$config]="none"
        result_of[$config]="FAIL: did not run"
        seconds_of[$config]=0
        configurations+=("$config")
        status=1
    fi
done

# Print result table
echo
printf '%-32s %-5s %-8s %-8s %s\n' "Configuration" "Exit" "Verdict" "Seconds" "Result"
for config in "${configurations[@]}"; do
    printf '%-32s %-5s %-8s %-8s %s\n' "$config" "${exit_of[$config]}" \
        "${verdict_of[$config]}" "${seconds_of[$config]}" "${result_of[$config]}"
done

# Print pending list
echo
if [[ -f signoff/pending ]]; then
    echo "signoff/pending:"
    cat signoff/pending
else
    echo "signoff/pending does not exist, so no item is pending"
fi

echo
if (( status == 0 )); then
    echo "signoff_all: every configuration ran and ended in SIGNOFF PASS or SIGNOFF OPEN"
else
    echo "signoff_all: FAIL: at least one configuration did not end in SIGNOFF PASS or SIGNOFF OPEN with exit 0"
fi
exit "$status"
