#!/bin/sh
# Run one bench at one corner

set -eu

if [ $# -ne 2 ]; then
    echo "usage: benches/ota/run.sh DECK tt|ss|ff" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2
name=$(basename "$deck" .sp)

# Take the section's netlist for the section's benches and the OTA's for any other
# Set BENCH_NETLIST and BENCH_RUN_DIR to override them. OTA_NETLIST and OTA_RUN_DIR keep working for the OTA's commands.
case $(basename "$(dirname "$deck")") in
    sos) block=sos_lowpass; group=sos ;;
    *) block=wlr_ota; group=ota ;;
esac
netlist=${BENCH_NETLIST:-${OTA_NETLIST:-$root/build/sky130A/$block/$block.spice}}
run_dir=${BENCH_RUN_DIR:-${OTA_RUN_DIR:-$root/build/benches/$group}}/${name}_$corner
post=$(dirname "$deck")/${name}_post.py

# Map the corner to its supply and temperature
case $corner in
    tt) vdd=1.8; temp=27 ;;
    ss) vdd=1.62; temp=0 ;;
    ff) vdd=1.98; temp=70 ;;
    *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac

# Check the tools and inputs
if [ -z "${PDK_ROOT:-}" ]; then
    echo "run.sh: PDK_ROOT is not set" >&2
    exit 2
fi
if ! command -v ngspice >/dev/null; then
    echo "run.sh: ngspice is not on PATH" >&2
    exit 2
fi
for file in "$deck" "$netlist"; do
    if [ ! -f "$file" ]; then
        echo "run.sh: $file is missing" >&2
        exit 2
    fi
done
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")

# Wrap the deck as signoff does, in a fresh run folder
rm -rf "$run_dir"
mkdir -p "$run_dir"
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".param vdd=$vdd"
    echo ".temp $temp"
    echo ".include $netlist"
    tail -n +2 "$deck"
} > "$run_dir/deck.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run_dir/.spiceinit"

# Simulate
echo "run.sh: $name at $corner, $vdd V, $temp C, in $run_dir" >&2
status=0
(cd "$run_dir" && ngspice -b deck.sp > run.log 2>&1) || status=$?
grep -E '^[a-z0-9_]+ = ' "$run_dir/run.log" || true
if [ "$status" -ne 0 ] || grep -qE '^Error|^ERROR|[Ff]atal' "$run_dir/run.log"; then
    echo "run.sh: ngspice failed, see $run_dir/run.log" >&2
    exit 1
fi

# Post-process from the project root
if [ -f "$post" ]; then
    (cd "$root" && SIGNOFF_DIR=$run_dir SIGNOFF_CORNER=$corner python3 "$post")
fi
