#!/usr/bin/env bash
# Installs what the build and the benches use, where it is missing.
set -euo pipefail

need_apt=()
command -v cmake >/dev/null || need_apt+=(cmake)
command -v g++ >/dev/null || need_apt+=(g++)
command -v make >/dev/null || need_apt+=(make)
command -v python3 >/dev/null || need_apt+=(python3)
command -v rsync >/dev/null || need_apt+=(rsync)

if [ ${#need_apt[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${need_apt[@]}"
fi

# Tools of the machine that no package brings: the run stops here without them.
for tool in ngspice signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed on this machine" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/asap7/models/ngspice" ]; then
    echo "setup: PDK_ROOT does not hold the asap7 kit" >&2
    exit 1
fi
