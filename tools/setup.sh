#!/usr/bin/env bash
# Set-up for a fresh machine of the project's kind: every tool the flow calls
# must be on PATH; a tool that is missing is installed from Debian's packages.
# The sky130A kit must be under $PDK_ROOT (default /opt/pdk).
set -euo pipefail
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
declare -A deb=([magic]=magic [netgen]=netgen-lvs [ngspice]=ngspice [xschem]=xschem
                [klayout]=klayout [iverilog]=iverilog [vvp]=iverilog [tclsh]=tcl
                [openroad]=openroad [sta]=opensta [yosys]=yosys)
missing=()
for t in "${!deb[@]}"; do command -v "$t" >/dev/null 2>&1 || missing+=("${deb[$t]}"); done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
for f in sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
         sky130A/libs.tech/klayout/drc/sky130A_mr.drc sky130A/libs.tech/combined/continuous/models_fet.spice \
         sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre; do
    [ -f "$PDK_ROOT/$f" ] || { echo "setup: sky130A kit file missing: $PDK_ROOT/$f"; exit 1; }
done
echo "setup: tools present: magic $(magic --version 2>/dev/null | head -1), $(ngspice --version 2>/dev/null | sed -n 2p | tr -d '*'), $(klayout -v), $(xschem --version 2>/dev/null | head -1)"
