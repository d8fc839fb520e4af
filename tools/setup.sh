#!/usr/bin/env bash
# installs the Debian packages that the project uses, and checks the tools of the machine image
set -euo pipefail

missing=()
command -v tclsh > /dev/null || missing+=(tcl8.6)
command -v make > /dev/null || missing+=(make)
command -v patch > /dev/null || missing+=(patch)
command -v stdbuf > /dev/null || missing+=(coreutils)
command -v gnuplot > /dev/null || missing+=(gnuplot-nox)
echo 'package require tcltest 2.5' | tclsh > /dev/null 2>&1 || missing+=(tcl8.6)
echo 'package require csv' | tclsh > /dev/null 2>&1 || missing+=(tcllib)
if ((${#missing[@]})); then
    apt-get update
    apt-get install -y --no-install-recommends "${missing[@]}"
fi

# these come with the machine image, not from a registry
status=0
for tool in ngspice iverilog vvp klayout signoff openroad yosys; do
    if ! command -v "$tool" > /dev/null; then
        echo "setup: $tool is not installed; it comes with the chip machine image" >&2
        status=1
    fi
done
if [[ ! -f /usr/local/lib/ngspice/ivlng.so ]]; then
    echo "setup: ngspice has no ivlng.so, which d_cosim needs for Icarus" >&2
    status=1
fi
if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile || ! -d $FLOW_HOME/platforms/ihp-sg13g2 ]]; then
    echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts with the ihp-sg13g2 platform" >&2
    status=1
fi
if [[ -z ${PDK_ROOT:-} || ! -d $PDK_ROOT/ihp-sg13g2 ]]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    status=1
elif command -v klayout > /dev/null; then
    # the layout script draws with the kit's PCell library, which KLayout finds through KLAYOUT_PATH
    probe=$(mktemp --suffix=.py)
    cat > "$probe" <<'PROBE'
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
if layout.create_cell("nmosHV", "SG13_dev", {"w": "1u", "l": "0.5u", "ng": 1}) is None:
    raise SystemExit(1)
PROBE
    if ! KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r "$probe" > /dev/null 2>&1; then
        echo "setup: KLayout does not load the kit's PCell library SG13_dev" >&2
        status=1
    fi
    rm -f "$probe"
fi
exit $status
