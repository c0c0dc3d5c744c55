#!/usr/bin/env bash
# Installs what the build, the benches and the logic use, where it is missing.
set -euo pipefail

need_apt=()
command -v cmake >/dev/null || need_apt+=(cmake)
command -v g++ >/dev/null || need_apt+=(g++)
command -v make >/dev/null || need_apt+=(make)
command -v python3 >/dev/null || need_apt+=(python3)
command -v rsync >/dev/null || need_apt+=(rsync)
command -v iverilog >/dev/null || need_apt+=(iverilog)
command -v verilator >/dev/null || need_apt+=(verilator)

if [ ${#need_apt[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${need_apt[@]}"
fi

# The model's fit uses NumPy.
python3 -c "import numpy" 2>/dev/null || python3 -m pip install -q numpy

# The model is built against Verilator 5 and the reset test needs SystemVerilog 2012.
verilator_major=$(verilator --version | awk '{print $2}' | cut -d. -f1)
if [ "${verilator_major:-0}" -lt 5 ]; then
    echo "setup: Verilator 5 or newer is needed, found $(verilator --version)" >&2
    exit 1
fi

# Tools of the machine that no package brings: the run stops here without them.
for tool in ngspice signoff openroad yosys; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed on this machine" >&2
        exit 1
    fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/asap7" ]; then
    echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts with its asap7 platform" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/asap7/models/ngspice" ]; then
    echo "setup: PDK_ROOT does not hold the asap7 kit" >&2
    exit 1
fi
