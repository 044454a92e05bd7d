#!/bin/sh
# =============================================================================
# schematic_port.sh   ccii_port on the schematic core, outside signoff sim
# =============================================================================
# signoff sim rewrites hierarchical names such as xcore.xconv1.tail to
# xcore.xconv1_tail, which only the extracted core's flat names match, so on
# the schematic core ccii_port is run here by ngspice itself. Each corner's
# deck is the corner header that signoff sim wrote for ccii_ring in the same
# schematic run, followed by benches/ccii_port.sp as it stands.
# Usage: sh runs/schematic_port.sh build/signoff/schematic
set -eu
run=$1
out=$run/ccii_port_names_kept
status=0
for corner in tt slow_cold fast_hot; do
    src=$run/spec/ccii_ring/$corner
    test -f "$src/run.sp" || { echo "schematic_port: no $src/run.sp" >&2; exit 1; }
    mkdir -p "$out/$corner"
    cp "$src/cells.spice" "$out/$corner/"
    sed -n '1,/^\.include cells.spice/p' "$src/run.sp" > "$out/$corner/run.sp"
    tail -n +2 benches/ccii_port.sp >> "$out/$corner/run.sp"
    if (cd "$out/$corner" && ngspice -b run.sp > run.log 2>&1) \
        && grep -q "^pole_mhz" "$out/$corner/run.log"; then
        echo "ccii_port $corner:" $(grep -E "^(rx_1m_ohm|rx_4m_ohm|pole_mhz|zout_mohm) " "$out/$corner/run.log")
    else
        echo "ccii_port $corner: no figures, see $out/$corner/run.log" >&2
        status=1
    fi
done
exit $status
