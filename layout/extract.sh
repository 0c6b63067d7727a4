#!/bin/bash
# Flat extraction with merged fingers

set -u -o pipefail

usage="usage: layout/extract.sh CELL GDS SCHEMATIC OUTPUT [c|rc]"
if [ $# -lt 4 ] || [ $# -gt 5 ]; then
    echo "extract: $usage" >&2
    exit 2
fi

script_dir=$(cd "$(dirname "$0")" && pwd)
rcfile="${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$rcfile" ]; then
    echo "extract: no Magic setup for ihp-sg13g2 under PDK_ROOT='${PDK_ROOT:-}'" >&2
    exit 1
fi
if ! command -v magic >/dev/null 2>&1; then
    echo "extract: magic is not on PATH" >&2
    exit 1
fi

EXTRACT_CELL=$1
EXTRACT_GDS=$2
EXTRACT_SCHEMATIC=$3
EXTRACT_OUTPUT=$4
EXTRACT_PARASITICS=${5:-c}
EXTRACT_WORK="${EXTRACT_OUTPUT%.spice}.run"
export EXTRACT_CELL EXTRACT_GDS EXTRACT_SCHEMATIC EXTRACT_OUTPUT EXTRACT_PARASITICS EXTRACT_WORK

# Keep Magic's own output in the work folder and show only the progress lines.
mkdir -p "$EXTRACT_WORK" || exit 1
log="$EXTRACT_WORK/magic.log"
rm -f "$EXTRACT_OUTPUT"
magic -dnull -noconsole -rcfile "$rcfile" "$script_dir/extract.tcl" </dev/null \
    | tee "$log" | { grep --line-buffered '^extract:' || true; }
status=$?

# Treat a Magic that stops without the script's last line as a failure.
if [ $status -ne 0 ]; then
    exit $status
fi
if ! grep -q "^extract: wrote " "$log" || [ ! -s "$EXTRACT_OUTPUT" ]; then
    echo "extract: Magic stopped before writing $EXTRACT_OUTPUT (see $log)" >&2
    exit 1
fi
