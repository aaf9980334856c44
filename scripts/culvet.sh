#!/usr/bin/env bash
# Set-up and entry points: "test" runs the unit tests, "signoff" builds and signs off.
set -euo pipefail
cd "$(dirname "$0")/.."

setup() {
    # Debian packages
    if ! command -v make >/dev/null 2>&1; then
        apt-get update -qq
        apt-get install -y -qq make
    fi

    # Python packages the measurements and tests import
    python3 -m pip install -q --disable-pip-version-check -r requirements.txt

    # Tools of the machine image that no registry serves; a missing one stops the run.
    local tool
    for tool in ngspice iverilog vvp magic openroad yosys signoff; do
        command -v "$tool" >/dev/null 2>&1 || { echo "culvet: $tool is not installed" >&2; exit 1; }
    done
    export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
    test -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
        || { echo "culvet: the sky130A PDK is missing under $PDK_ROOT" >&2; exit 1; }
    export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
    test -f "$FLOW_HOME/Makefile" \
        || { echo "culvet: OpenROAD-flow-scripts are missing under $FLOW_HOME" >&2; exit 1; }
}

case "${1:-}" in
    test)
        setup
        make test
        ;;
    signoff)
        setup
        make signoff
        ;;
    *)
        echo "usage: scripts/culvet.sh test|signoff" >&2
        exit 2
        ;;
esac
