#!/usr/bin/env bash
# installs the Debian packages that the project uses, and checks the tools of the machine image
set -euo pipefail

missing=()
command -v tclsh > /dev/null || missing+=(tcl8.6)
command -v make > /dev/null || missing+=(make)
command -v patch > /dev/null || missing+=(patch)
command -v stdbuf > /dev/null || missing+=(coreutils)
echo 'package require tcltest 2.5' | tclsh > /dev/null 2>&1 || missing+=(tcl8.6)
if ((${#missing[@]})); then
    apt-get update
    apt-get install -y --no-install-recommends "${missing[@]}"
fi

# these come with the machine image, not from a registry
status=0
for tool in ngspice iverilog vvp signoff; do
    if ! command -v "$tool" > /dev/null; then
        echo "setup: $tool is not installed; it comes with the chip machine image" >&2
        status=1
    fi
done
if [[ ! -f /usr/local/lib/ngspice/ivlng.so ]]; then
    echo "setup: ngspice has no ivlng.so, which d_cosim needs for Icarus" >&2
    status=1
fi
if [[ -z ${PDK_ROOT:-} || ! -d $PDK_ROOT/ihp-sg13g2 ]]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    status=1
fi
exit $status
